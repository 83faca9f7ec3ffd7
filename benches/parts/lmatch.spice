* off-chip l-match from rfout to the antenna at ant, which benches load with 50 ohm
.subckt lmatch rfout vdd ant
* fixed at tt for about 600 ohm at rfout at 407.6 MHz, assuming 40 fF of buffer output capacitance on rfout (an estimate)
Lshunt rfout coil 74.7n
* inductor loss for a Q of 20 at 407.6 MHz
Rshunt coil vdd 9.565
Cseries rfout ant 2.15p
.ends lmatch
