.subckt flosonic vdd vss iref xp xn rfout
Xopen vdd vss iref xp xn xn xp pgate pgate rfout vreg vreg flosonic_open
.ends
