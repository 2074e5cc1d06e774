* The cells of bench switches
* switches
.subckt switches dvdd dvss
.ends
* caparray
.subckt caparray rp rn qp qn pp pn xp xn outp outn
.ends
