* linearity: code staircase on the core, each code read once it has settled
.include gate_core.inc
.include gate_sweep.inc

* The drivers are left out and every switch gate is driven at the rail where its driver
* settles. Their latches cost most of the Newton iterations at a code step, and each code
* is read long after its driver has settled.

* Each code is read at the end of its 200 ns step, where the circuit is static and the
* truncation error of the edges no longer counts, so trtol is far above its default.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-13 trtol=200
.control
save vsense_p#branch vsense_n#branch code
tran 1n 51.2u 0 40n
set wr_singlescale
set wr_vecnames
wrdata staircase.txt i(vsense_p) i(vsense_n) v(code)
.endc
.end
