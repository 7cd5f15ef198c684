* fullscale: operating point of the core at code 255
.include ../analog/dash_steer_core.spice
.include sweep.inc
.options reltol=1e-5 abstol=1e-13
.control
alter vcode dc = 255
op
let ifs_ma = i(vsense_p) * 1e3
let idump_ua = i(vsense_n) * 1e6
let viref_v = v(iref)
print ifs_ma idump_ua viref_v

* step the reference by 10 % either way for the iref pin range
alter iref dc = 45u
op
let viref_45ua_v = v(iref)
print viref_45ua_v
alter iref dc = 55u
op
let viref_55ua_v = v(iref)
print viref_55ua_v
.endc
.end
