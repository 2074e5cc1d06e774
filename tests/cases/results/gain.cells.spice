* The cells of bench gain
* ota, extracted by Magic
.subckt ota avdd avss xp xn outp outn vcmfb vbn vbnc vbp vbpc
X0 avss vbn tail avss sky130_fd_pr__nfet_01v8 w=3.75 l=1
.ends
* cmfb, extracted by Magic
.subckt cmfb avdd avss outp outn inp inn vcmfb vcmb p1 p1b p2 p2b
.ends
* bias
.subckt bias avdd avss ibias vbn vbnc vbp vbpc vicm vcmb
.ends
* switches
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
.ends
.subckt switches dvdd dvss
.ends
* sky130_fd_sc_hd__dfxtp_1
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
.ends
