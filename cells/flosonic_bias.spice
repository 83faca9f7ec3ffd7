* nmos sources that must track the split sources share their density, 0.48 um/uA at l=2u (the split sources take 144u for 300 uA)
.subckt flosonic_bias vdd vss iref nbias vcmref vcas

* reference diode
XMref iref iref vss vss sg13_lv_nmos w=9.6u l=2u ng=2

* ripple filter, about 0.15 MHz with the gates on nbias
* the reference's 1 pF to the rippled supply would otherwise modulate every source
XRf iref nbias vss rhigh w=0.5u l=27u
XCf nbias vss cap_cmim w=63.2u l=63.2u

* pmos reference, 10 uA
XMnp pbias nbias vss vss sg13_lv_nmos w=4.8u l=2u ng=1
XMpp pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* holds the pmos gate-source voltage against supply ripple
XCp pbias vdd cap_cmim w=18.3u l=18.3u

* common-mode reference: pair replica at the pair's density over the source headroom
XMpr vcmref pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMrep vcmref vcmref nrep vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XRoff nrep vss vss rppd w=0.5u l=42u
XCr vcmref vss cap_cmim w=25.8u l=25.8u

* cascode bias for the buffer
XMpc vcas pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMcr vcas vcas ncas vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XRcas ncas vss vss rppd w=0.5u l=40u
XCc vcas vss cap_cmim w=51.6u l=51.6u

.ends
