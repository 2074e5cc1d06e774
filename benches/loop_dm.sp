* Howcap differential loop bench
.param loopsign=-1
.include benches/loop.inc
.end
