.subckt flosonic_bias vdd vss iref nbias vcmref vcas

* reference diode, at the split sources' density of 0.48 um/uA and l=2u so that they track
XMref iref iref vss vss sg13_lv_nmos w=9.6u l=2u ng=2

* ripple filter, 80 kohm and 6 pF with the gates on nbias, about 0.11 MHz
* the reference's 1 pF to the rippled supply would otherwise modulate every source
XRf iref nbias vss rhigh w=0.5u l=27u
XCf nbias vss cap_cmim w=63.2u l=63.2u

* pmos reference, 10 uA at the same density
* the copies on vcmref and vcasgen get only about 0.18 V on the regulated rail, so all three are
* 8u/0.5u for a low saturation voltage; 4u/1u left the replica copy in triode, which pulled vcmref down
XMnp pbias nbias vss vss sg13_lv_nmos w=4.8u l=2u ng=1
XMpp pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1

* 0.5 pF, holds the pmos gate-source voltage against supply ripple
XCp pbias vdd cap_cmim w=18.3u l=18.3u

* common-mode reference: pair replica at the pair's 0.48 um/uA over 24 kohm, which stands for the split
* source's headroom; it puts vcmref at 0.78 V at ss_cold, under the rail's limit, but leaves the
* sources only 20 mV above saturation at ss_hot
XMpr vcmref pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
XMrep vcmref vcmref nrep vss sg13_lv_nmos w=4.8u l=0.13u ng=1
XRoff nrep vss vss rppd w=0.5u l=47u
XCr vcmref vss cap_cmim w=25.8u l=25.8u

* cascode bias about 0.07 V above vcmref, as high as the regulated rail lets its pmos source run
* the narrow diode gives the gate-source voltage, 18 kohm the rest, 4 pF filters it
XMpc vcasgen pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
XMcr vcasgen vcasgen ncas vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XRcas ncas vss vss rppd w=0.5u l=34u
XCc vcasgen vss cap_cmim w=51.6u l=51.6u

* second filter, 100 kohm and 2 pF, about 0.8 MHz
* vcas carries no dc current, and its ripple reaches rfout through the buffer cascodes
XRcf vcasgen vcas vss rhigh w=0.5u l=34u
XCcf vcas vss cap_cmim w=36.5u l=36.5u

.ends
