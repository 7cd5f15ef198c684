* Wake-up record with an overshoot for the settling tests
* Run from this folder: ngspice -b wakeup_ring.cir
* Released at 1 us, the dump output peaks at 2.6 mA at 1.3 us (output sum 1.1673 %
* above its settled 2.57 mA, lowest output 2.26 V) and holds 2.571 mA until the line
* rises through 0.6 V at 1.6 us (0.0389 % above settled). The output then overshoots
* to 2.5825 mA and falls at 0.25 uA/ns into 2.5575 mA +- 5 uA at 1.7 us and into
* 2.5575 mA +- 1.25 uA at 1.715 us.

vdda vdda 0 3.3

rloadp vdda loadp 400
vsense_p loadp ioutp 0
ip ioutp 0 PWL(0 0 1.6u 0 1.62u 2.5825m 1.72u 2.5575m 2u 2.5575m)

rloadn vdda loadn 400
vsense_n loadn ioutn 0
in ioutn 0 PWL(0 0 1.2u 0 1.3u 2.6m 1.4u 2.571m 1.6u 2.571m 1.602u 0.0125m 2u 0.0125m)

rloadr vdda loadr 400
vsense_ref loadr outr 0
iref outr 0 DC 2.5575m

rloadrn vdda loadrn 400
vsense_refn loadrn outrn 0
irefn outrn 0 DC 0.0125m

vline xdut.seg0 0 PWL(0 0 1.599u 0 1.601u 1.2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 2u
wrdata wakeup_ring.txt i(vsense_p) i(vsense_n) i(vsense_ref) i(vsense_refn) v(ioutp) v(ioutn) v(xdut.seg0)
.endc
.end
