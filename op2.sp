op
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp -40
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
echo "corner ff bcs bcs -40 1.32"
let ids=@n.xdut.xopen.xcore.xms1.nsg13_lv_nmos[ids]
let rs=1/@n.xdut.xopen.xcore.xms1.nsg13_lv_nmos[gds]
let gm=@n.xdut.xopen.xcore.xm1.nsg13_lv_nmos[gm]
let rop=1/(@n.xdut.xopen.xcore.xmp1.nsg13_lv_pmos[gds]+@n.xdut.xopen.xcore.xmp1c.nsg13_lv_pmos[gds])
let ib=@n.xdut.xopen.xbuffer.xmt.nsg13_lv_nmos[ids]
let vdssrc=v(xdut.xopen.xcore.sa)
print ids rs gm rop ib vdssrc
.endc
.end
