.subckt flosonic vdd vss iref xp xn rfout
Xopen vdd vss iref xp xn xn xp pgate pgate rfout flosonic_open
.ends
