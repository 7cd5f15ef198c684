* Wake-up record with an overshoot for the settling tests
* Run from this folder: ngspice -b wakeup_ring.cir
* Released at 1 us, the output overshoots to 2.58 mA and comes back into 2.55 mA +- 5 uA at 1.7092857 us.

vdda vdda 0 3.3

rloadp vdda loadp 400
vsense_p loadp outp 0
ip outp 0 PWL(0 0 1.6u 0 1.62u 2.58m 1.72u 2.552m 2u 2.552m)

rloadr vdda loadr 400
vsense_ref loadr outr 0
iref outr 0 DC 2.55m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 2u
wrdata wakeup_ring.txt i(vsense_p) i(vsense_ref)
.endc
.end
