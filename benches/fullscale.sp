* fullscale: operating point of the core at code 255
.include ../analog/dash_steer_core.spice
.include sweep.inc
.options reltol=1e-5 abstol=1e-13
.control
alter vcode dc = 255
op
let ifs_ma = i(vsense_p) * 1e3
let idump_ua = i(vsense_n) * 1e6
print ifs_ma idump_ua
.endc
.end
