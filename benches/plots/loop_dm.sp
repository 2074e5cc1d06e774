* Howcap differential loop gain plot bench
.param loopsign=-1
.param gain=4
.include benches/loop.inc

.control
* Write the phase-2 loop gain
setplot $loop2_plot
let magnitude_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
wrdata loop_phi2.txt magnitude_db phase_deg
.endc
.end
