* linearity: code staircases and operating points of the core, driven command by command
.include gate_core.inc
.include linearity_stimulus.inc

* The drivers are left out and every switch gate is driven at the rail where its driver
* settles. Their latches cost most of the Newton iterations at a code step, and each code
* is read long after its driver has settled.

* Each code is read at the end of its 100 ns step, where the circuit is static and the
* truncation error of the edges no longer counts, so trtol is far above its default.
* The calibration buses float while every calibration switch is off, so every node
* gets 1 TOhm to ground.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-13 trtol=200 rshunt=1e12
.end
