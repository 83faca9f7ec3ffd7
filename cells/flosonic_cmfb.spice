.subckt flosonic_cmfb vdd vss vcm vcmref nbias pgate

* ota, 30 uA tail, for common-mode rejection of supply ripple at 10 MHz
XMt tail nbias vss vss sg13_lv_nmos w=14.4u l=2u ng=3
XMa mirror vcm tail vss sg13_lv_nmos w=6u l=2u ng=1
XMb pgate vcmref tail vss sg13_lv_nmos w=6u l=2u ng=1
XMm1 mirror mirror vdd vdd sg13_lv_pmos w=6u l=1u ng=1
XMm2 pgate mirror vdd vdd sg13_lv_pmos w=6u l=1u ng=1

* miller compensation onto the drains' common mode
* the sense resistors in series act as its nulling resistor
XCc pgate vcm cap_cmim w=18.3u l=18.3u

.ends
