* Bowed code sweep for the linearity tests
* Run from this folder: ngspice -b sweep_bowed.cir
* Full scale 255 units of 10 uA with a bow of 0.4 LSB at mid-scale and code 128 high by 0.3 LSB.

.options reltol=1e-7 abstol=1e-15

vcode code 0 0
vdda vdda 0 3.3

rloadp vdda loadp 400
vsense_p loadp outp 0
bdacp outp 0 I=10u*(v(code) + 1.6*v(code)*(255-v(code))/65025 + (abs(v(code)-128) < 0.5 ? 0.3 : 0))

rloadn vdda loadn 400
vsense_n loadn outn 0
bdacn outn 0 I=2.56m - i(vsense_p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
wrdata sweep_bowed.txt i(vsense_p) i(vsense_n)
.endc
.end
