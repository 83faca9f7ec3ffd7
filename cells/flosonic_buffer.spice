.subckt flosonic_buffer vdd vss xp xn nbias vcas rfout

* tail, about 460 uA at the balanced point, l=2u because its output resistance
* turns common-mode ripple into am
XMt tail tailgate vss vss sg13_lv_nmos w=180u l=2u ng=15

* second ripple filter, 100 kohm and 2 pF, since the tail current sets the output amplitude
XRt nbias tailgate vss rhigh w=0.5u l=34u
XCt tailgate vss cap_cmim w=36.5u l=36.5u

* source-coupled pair, switched by the core swing, wide for a low gate-source voltage
* 80 um, since the drains now sit at the regulated rail's 0.70 V at ss_hot, and at 40 um
* the tail lost its headroom and the spur at ss_hot rose to -54 dBc
XM1 d1 xp tail vss sg13_lv_nmos w=80u l=0.13u ng=8
XM2 d2 xn tail vss sg13_lv_nmos w=80u l=0.13u ng=8

* cascodes keep rfout off the core
XMc1 rfout vcas d1 vss sg13_lv_nmos w=40u l=0.13u ng=8
XMc2 vdd vcas d2 vss sg13_lv_nmos w=40u l=0.13u ng=8

.ends
