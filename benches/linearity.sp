* linearity: code staircase on the core, each code read once it has settled
.include ../analog/dash_steer_core.spice
.include sweep.inc

* A dc sweep falls back to gmin stepping wherever a level-shifter latch flips, so the
* codes are stepped in a transient and every latch flips through its own dynamics.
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
