* power: codes 0 and 255 alternating at 50 MS/s, steered current and logic left out
.include ../analog/dash_steer_core.spice
.include ../analog/dash_steer_cosim.spice
.include supplies.inc
.include next_stage.inc
.include logic_nodeset.inc
.include trim_port_rest.inc

* reference
iref vdda_ref iref 50u

* reset through 1 kOhm
* The front end acts through d_cosim, which holds the macro awake at the operating point,
* so rst_n stays low for 1 us while vcas and vbias are parked.
vrst rst_drive 0 pwl(0 0 1020n 0 1020.1n {vddd})
rrst rst_drive rst_n 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k

* clock of the logic, 50 MHz rising at 10 ns
* Only the logic in d_cosim reads clk, so it is a digital oscillator: an analog edge into
* a bridge costs time points that no analog node needs.
vclock_control clock_control 0 1
aclock clock_control clk clock_source
.model clock_source d_osc cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

* every bit toggles at the falling clock edges, so the code runs 0, 255, 0 ...
vcode code_drive 0 pulse(0 {vddd} 19.95n 100p 100p 19.9n 40n)
rcode0 vssa code0 1k
rcode1 vssa code1 1k
rcode2 code_drive code2 1k
rcode3 code_drive code3 1k
rcode4 code_drive code4 1k
rcode5 code_drive code5 1k
rcode6 code_drive code6 1k
rcode7 code_drive code7 1k
rcode8 code_drive code8 1k
rcode9 code_drive code9 1k

* macro
xdut iref ioutp ioutn clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cal trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_wdata0 trim_wdata1 trim_wdata2 trim_wdata3 trim_wdata4 trim_wdata5 trim_we cal_busy cal_valid trim_rdata0 trim_rdata1 trim_rdata2 trim_rdata3 trim_rdata4 trim_rdata5 vdda vssa vddd vssa dash_steer_cosim

* The figure is a mean over ten full cycles, so the truncation error may be looser
* than the default: trtol=50 takes a third fewer steps on the clock and code edges
* and moves the mean by about 0.3 %.
* The calibration buses float while every calibration switch is off, which leaves the
* operating point singular, so every node gets 1 TOhm to ground.
.options method=gear reltol=1e-4 klu trtol=50 rshunt=1e12
.control
save vdda#branch vref#branch vsense_p#branch v(vdda) v(vdda_ref) xdut.xcore.vcas xdut.xcore.vbias
* ngspice drops trtol to 1 in a circuit that holds XSPICE devices, so xtrtol restores
* the value above.
set xtrtol=50
tran 1n 2.3u 0 1n

* check that vcas and vbias are parked at the release
meas tran vdda_release find v(vdda) at=1020n
meas tran vcas_release find v(xdut.xcore.vcas) at=1020n
meas tran vbias_release find v(xdut.xcore.vbias) at=1020n
let vcas_park_mv = (vdda_release - vcas_release) * 1e3
let vbias_park_mv = vbias_release * 1e3
print vcas_park_mv vbias_park_mv

* take the macro's supply and the reference, over ten full 0-255-0 cycles
let pin = -(i(vdda) * v(vdda) + i(vref) * v(vdda_ref))
meas tran pavg avg pin from=1.9u to=2.3u
meas tran ipp pp i(vsense_p) from=1.9u to=2.3u
let p_mw = pavg * 1e3
let swing_ma = ipp * 1e3

* give the figures only from a parked start
if (vcas_park_mv < 1) & (vbias_park_mv < 1)
  print p_mw swing_ma
else
  echo "power: vcas or vbias not parked at the release of rst_n, no figure"
end
.endc
.end
