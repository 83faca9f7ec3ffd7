.subckt flosonic_regulator vdd vss iref refdiode vsense vreg

* reference input, held 0.14 to 0.41 V below vdd, so that a source whose output resistance returns to
* vdd delivers the same current across the supply range; the bias block's diode takes it at refdiode
* 20 uA in weak inversion, for a gate-source voltage below XMib's
XMin refdiode inbias iref vdd sg13_lv_pmos w=10u l=0.5u ng=1
* 2 to 4 uA at a higher density than XMin, and 2 uA over 150 kohm for the rest of the drop
XMib inbias_top inbias_top vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XRib inbias_top inbias vss rhigh w=0.5u l=55.2u
XMis inbias nref vss vss sg13_lv_nmos w=0.96u l=2u ng=1
* 0.5 to 2 uA with the supply on its gate, so that the input conducts before nref exists
XMst inbias_top vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1

* reference filter, 100 kohm and 2.5 pF, about 0.6 MHz
* taken before the bias block's 114 kHz filter, so the rail settles within the ramp bench's first microseconds
XRf refdiode nref vss rhigh w=0.5u l=36.8u
XCf nref vss cap_cmim w=40.8u l=40.8u

* error amplifier tail, 20 uA at the reference diode's density
XMt tail nref vss vss sg13_lv_nmos w=9.6u l=2u ng=2

* input pair, wide for weak inversion, l=0.5u for matching
XMa gate vrep tail vss sg13_lv_nmos w=10u l=0.5u ng=2
XMb side vshift tail vss sg13_lv_nmos w=10u l=0.5u ng=2

* pass, a 1:108 mirror of the diode, so its gate follows vdd above the loop's bandwidth
* l=0.26u for output resistance, wide since it has 0.15 V across it at ss_cold
* XMk, the diode's copy, holds the diode's drain at the rail, so that the diode sees the pass's drain-source
* voltage and the 1:108 ratio holds as the supply moves, and the input pair need not correct for it
XMd diode_drain gate vdd vdd sg13_lv_pmos w=8.7u l=0.26u ng=1
XMk gate kbias diode_drain vdd sg13_lv_pmos w=8.7u l=0.26u ng=1
* XMk's gate one gate-source voltage below the rail, 2 uA at XMk's density
XMkd kbias kbias vreg vdd sg13_lv_pmos w=1.6u l=0.26u ng=1
XMks kbias nref vss vss sg13_lv_nmos w=0.96u l=2u ng=1
XMpass vreg gate vdd vdd sg13_lv_pmos w=936u l=0.26u ng=72

* a third of the other side's current returned to the diode, which raises the dc loop gain
XMe side side vdd vdd sg13_lv_pmos w=13u l=0.26u ng=1
XMf gate side vdd vdd sg13_lv_pmos w=4.3u l=0.26u ng=1

* sense level shift, 4 uA over 59 kohm, so the pair compares the drains' level with the replica
* and its tail sits low enough for the pass gate to fall to about 0.55 V at ss_cold
XMls vshift nref vss vss sg13_lv_nmos w=1.92u l=2u ng=1
XRh vsense vshift vss rppd w=0.5u l=114.4u

* replica current, 4 uA, self-cascoded sink and cascoded source
* without the cascodes the replica followed the supply by 30 mV
XMrs rsink nref vss vss sg13_lv_nmos w=1.92u l=2u ng=1
XMrsc rmirror nref rsink vss sg13_lv_nmos w=9.6u l=2u ng=1
XMrp rtop rmirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMrpc rmirror rcas rtop vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMrm rout rmirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMrc vrep rcas rout vdd sg13_lv_pmos w=4u l=0.5u ng=1

* cascode bias, 2 uA
XMcs csink nref vss vss sg13_lv_nmos w=0.96u l=2u ng=1
XMcsc rcas nref csink vss sg13_lv_nmos w=4.8u l=2u ng=1
XMcb rcas rcas vdd vdd sg13_lv_pmos w=1u l=2u ng=1

* pair replica at the pair's density over the split sources' headroom, as vcmref is made
XMrep vrep vrep nrep vss sg13_lv_nmos w=1.92u l=0.13u ng=1
XRoff nrep vss vss rppd w=0.5u l=117.5u
XCr vrep vss cap_cmim w=20u l=20u

* 34 pF on the rail, which carries the supply ripple above the loop's bandwidth
* the 260 ohm in series puts a zero near 20 MHz, for phase margin at a tenth of the load
* in five pieces of 72 by 62.5 um, since the kit's cap_cmim stops at 8 pF and 5625 um2
XCo1 vreg esr cap_cmim w=72u l=62.5u
XCo2 vreg esr cap_cmim w=72u l=62.5u
XCo3 vreg esr cap_cmim w=72u l=62.5u
XCo4 vreg esr cap_cmim w=72u l=62.5u
XCo5 vreg esr cap_cmim w=72u l=62.5u
XResr esr vss vss rppd w=4u l=4u

.ends
