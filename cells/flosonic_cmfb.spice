.subckt flosonic_cmfb vdd vss vcm vcmref nbias pgate

* ota, 30 uA tail for loop gain at 10 MHz, where the supply ripple sits
* l=2u inputs lower the tail node, so the output device stays saturated at ss_cold
XMt tail nbias vss vss sg13_lv_nmos w=14.4u l=2u ng=3
XMa mirror vcm tail vss sg13_lv_nmos w=6u l=2u ng=1
XMb pgate vcmref tail vss sg13_lv_nmos w=6u l=2u ng=1
XMm1 mirror mirror vdd vdd sg13_lv_pmos w=6u l=1u ng=1
XMm2 pgate mirror vdd vdd sg13_lv_pmos w=6u l=1u ng=1

* miller compensation onto the drains' common mode, 0.5 pF for 70 degrees at ff_cold
* the sense resistors in series act as its nulling resistor
XCc pgate vcm cap_cmim w=18.3u l=18.3u

.ends
