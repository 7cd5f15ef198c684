* function: the whole macro converts a code sequence at 50 MS/s, front end through d_cosim
.include ../analog/dash_steer_core.spice
.include ../analog/dash_steer_cosim.spice
.include supplies.inc
.include next_stage.inc
.include rest_nodeset.inc
.include function_stimulus_cosim.inc

* reference
iref vdda_ref iref 50u

* clock and reset through 1 kOhm
* The front end acts through d_cosim, which holds the macro awake at the operating point,
* so rst_n stays low 1 us longer than in the transistor deck while vcas and vbias are
* parked, and every event comes 1 us later.
vclk clk_drive 0 pulse(0 {vddd} 9.95n 100p 100p 9.9n 20n)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 0 1020n 0 1020.1n {vddd})
rrst rst_drive rst_n 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k

* macro
xdut iref ioutp ioutn clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vdda vssa vddd vssa dash_steer_cosim

* Each level is the mean of a settled window, so the truncation error may be looser
* than the default: trtol=50 takes a third fewer steps on the clock edges.
* The calibration buses float while every calibration switch is off, which leaves the
* operating point singular, so every node gets 1 TOhm to ground.
.options method=gear reltol=1e-4 klu trtol=50 rshunt=1e12
.control
save vsense_p#branch v(vdda) xdut.xcore.vcas xdut.xcore.vbias
* ngspice drops trtol to 1 in a circuit that holds XSPICE devices, so xtrtol restores
* the value above.
set xtrtol=50
tran 1n 3u 0 1n

* check that vcas and vbias are parked at the release
meas tran vdda_release find v(vdda) at=1020n
meas tran vcas_release find v(xdut.xcore.vcas) at=1020n
meas tran vbias_release find v(xdut.xcore.vbias) at=1020n
let vcas_park_mv = (vdda_release - vcas_release) * 1e3
let vbias_park_mv = vbias_release * 1e3
print vcas_park_mv vbias_park_mv

* write the record only from a parked start
if (vcas_park_mv < 1) & (vbias_park_mv < 1)
  set wr_singlescale
  set wr_vecnames
  wrdata function.txt i(vsense_p)
else
  echo "function: vcas or vbias not parked at the release of rst_n, no record"
end
.endc
.end
