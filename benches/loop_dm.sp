* Howcap differential loop bench
.param loopsign=-1
.param gain=4
.include benches/loop.inc
.end
