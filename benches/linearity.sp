* linearity: dc sweep of every code on the core
.include ../analog/dash_steer_core.spice
.include sweep.inc
.options reltol=1e-5 abstol=1e-13
.control
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
wrdata sweep.txt i(vsense_p) i(vsense_n)
.endc
.end
