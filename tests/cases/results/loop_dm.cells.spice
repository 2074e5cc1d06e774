* The cells of bench loop_dm
* ota, extracted by Magic
.subckt ota avdd avss xp xn outp outn vcmfb vbn vbnc vbp vbpc
.ends
* cmfb, extracted by Magic
.subckt cmfb avdd avss outp outn inp inn vcmfb vcmb p1 p1b p2 p2b
.ends
* bias
.subckt bias avdd avss ibias vbn vbnc vbp vbpc vicm vcmb
.ends
