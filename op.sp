op
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 25
.include /work/main/cells/flosonic_bias.spice
.include /work/main/cells/flosonic_core.spice
.include /work/main/cells/flosonic_cmfb.spice
.include /work/main/cells/flosonic_buffer.spice
.include /work/main/cells/flosonic_open.spice
.include /work/main/cells/flosonic.spice
Vsup sup 0 1.32
Rsup sup vdd 0.5
Iref vdd iref 20u
Rref vdd iref 1meg
Cref vdd iref 1p
Xdut vdd 0 iref xp xn rfout flosonic
C0 xp xn 8p
Lm rfout vdd 70n
.control
op
echo "corner tt typ typ 25 1.32"
let idd=-i(vsup)*1000
print v(xp) v(xn) v(xdut.xopen.vcm) v(xdut.xopen.vcmref) v(xdut.xopen.nbias) v(xdut.pgate) v(xdut.xopen.vcas) v(xdut.xopen.xcore.sa) v(xdut.xopen.xbuffer.tail) v(xdut.xopen.xbuffer.d1) idd
.endc
.end
