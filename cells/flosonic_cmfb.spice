.subckt flosonic_cmfb vdd vss vcm vcmref nbias pgate

* ota, 60 uA tail for loop gain at 10 MHz, where the supply ripple sits
* l=2u inputs lower the tail node, so the output device stays saturated at ss_cold
XMt tail nbias vss vss sg13_lv_nmos w=28.8u l=2u ng=6
* two fingers each, for the common-centroid row
XMa mirror vcm tail vss sg13_lv_nmos w=6u l=2u ng=2
XMb pgate vcmref tail vss sg13_lv_nmos w=6u l=2u ng=2

* mirror at 0.8 um/uA, wide for a low source-gate voltage
* at ss_hot a narrower mirror leaves the input on its diode in triode,
* and pgate then stops tracking the supply ripple
XMm1 mirror mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=4
XMm2 pgate mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=4

* miller compensation onto the drains' common mode, 0.5 pF for 66 degrees at ff_cold
* the sense resistors in series act as its nulling resistor
XCc pgate vcm cap_cmim w=18.3u l=18.3u

.ends
