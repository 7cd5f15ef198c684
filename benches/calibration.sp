* calibration: the engine calibrates t0 on transistors, logic through d_cosim, driven command by command
.include ../analog/dash_steer_core.spice
.include ../analog/dash_steer_cosim.spice
.include supplies.inc
.include next_stage.inc
.include calibration_stimulus.inc

* Reset ends at release, b2 and b3 are written at write and one period later, clear of
* the wake-up edges of the front end, and cal rises at start, once the front end has
* released the lines.
.param release=1020n write=1210n start=1800n

* reference
iref vdda_ref iref 50u

* clock of the logic, 50 MHz rising at 10 ns
* Only the logic in d_cosim reads clk, so it is a digital oscillator: an analog edge into
* a bridge costs time points that no analog node needs.
vclock_control clock_control 0 1
aclock clock_control clk clock_source
.model clock_source d_osc cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

* reset, power-down and code 0, each through 1 kOhm
* The logic acts through d_cosim, which holds the macro awake at the operating point,
* so rst_n stays low for 1 us while vcas and vbias are parked.
vrst rst_drive 0 pwl(0 0 {release} 0 {release + 100p} {vddd})
rrst rst_drive rst_n 1k
rpd vssa pd 1k
rcode0 vssa code0 1k
rcode1 vssa code1 1k
rcode2 vssa code2 1k
rcode3 vssa code3 1k
rcode4 vssa code4 1k
rcode5 vssa code5 1k
rcode6 vssa code6 1k
rcode7 vssa code7 1k
rcode8 vssa code8 1k
rcode9 vssa code9 1k

* macro, with a source in series with the input of every trim line's output cell
xdut iref ioutp ioutn clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cal trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_wdata0 trim_wdata1 trim_wdata2 trim_wdata3 trim_wdata4 trim_wdata5 trim_we cal_busy cal_valid trim_rdata0 trim_rdata1 trim_rdata2 trim_rdata3 trim_rdata4 trim_rdata5 vdda vssa vddd vssa dash_steer_cosim_forced

* ngspice holds trtol at 1 in a circuit with XSPICE devices, where the run stopped with
* a time step too small when the front end woke, and at 50 it stopped so in the first
* search at the slow corner, so the bench sets xtrtol=7, the default.
* The calibration buses float while every calibration switch is off, which leaves the
* operating point singular, so every node gets 1 TOhm to ground.
.options method=gear reltol=1e-4 rshunt=1e12 klu
.end
