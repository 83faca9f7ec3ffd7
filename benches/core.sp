admittance of the core across the resonator terminals, in the macro without the resonator
.include ../cells/flosonic.spice
.include ../cells/flosonic_open.spice
.include ../cells/flosonic_regulator.spice
.include ../cells/flosonic_bias.spice
.include ../cells/flosonic_cmfb.spice
.include ../cells/flosonic_buffer.spice
.include parts/lmatch.spice

* supply and reference
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Iref vdd iref 20u
Rref vdd iref 1meg
Cref vdd iref 1p

Xdut vdd 0 iref xp xn rfout flosonic
Xmatch rfout vdd ant lmatch
Rant ant 0 50

* differential test current, into xp and out of xn
Iz xn xp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save xp xn vsup#branch

op
let offset_mv = 1000*(v(xp)-v(xn))
let idd_ma = -1000*i(vsup)
echo "drain_offset_mv = $&offset_mv"
echo "idd_ma = $&idd_ma"

* band window covering -40 to 120 C, 0.5 MHz steps
ac lin 22 400e6 410.5e6
let y = 1/(v(xp)-v(xn))
let y_re = real(y)
let y_im = imag(y)
wrdata core_y.txt y_re y_im
.endc
.end
