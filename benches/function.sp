* function: the whole macro converts a code sequence at 50 MS/s
.include ../analog/dash_steer_core.spice
.include ../analog/dash_steer.spice
.include supplies.inc
.include next_stage.inc
.include function_stimulus.inc

* reference
iref vdda_ref iref 50u

* clock and reset through 1 kOhm
vclk clk_drive 0 pulse(0 {vddd} 9.95n 100p 100p 9.9n 20n)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 0 20n 0 20.1n {vddd})
rrst rst_drive rst_n 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k

* macro
xdut iref ioutp ioutn clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vdda vssa vddd vssa dash_steer

* Each level is the mean of a settled window, so the truncation error may be looser
* than the default: trtol=50 takes a third fewer steps on the clock edges of the logic.
* The calibration buses float while every calibration switch is off, which leaves the
* operating point singular, so every node gets 1 TOhm to ground.
.options method=gear reltol=1e-4 klu trtol=50 rshunt=1e12
.control
save vsense_p#branch
tran 1n 2u 0 1n
set wr_singlescale
set wr_vecnames
wrdata function.txt i(vsense_p)
.endc
.end
