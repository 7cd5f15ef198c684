* glitch: major-carry code changes of the whole macro at 50 MS/s
.include ../analog/dash_steer_core.spice
.include ../analog/dash_steer_engine_cosim.spice
.include supplies.inc
.include next_stage.inc
.include engine_nodeset.inc
.include rest_nodeset.inc
.include trim_port_rest.inc

* Reset ends before the first rise of clk, so the wake-up count releases the lines
* near 690 ns. Code 127 is held until the fall of clk at carry, then code 128 and
* code 127 again for hold each. A change reaches the lines on the second rise of
* clk after it is applied, at carry + 30 ns.
.param carry=700n hold=20n

* reference
iref vdda_ref iref 50u

* clock, reset and power-down, each through 1 kOhm
vclk clk_drive 0 pulse(0 {vddd} 9.95n 100p 100p 9.9n 20n)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 0 5n 0 5.1n {vddd})
rrst rst_drive rst_n 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k

* code 127, 128 and 127 again, through 1 kOhm
vlow low_drive 0 pwl(0 {vddd} {carry} {vddd} {carry + 100p} 0 {carry + hold} 0 {carry + hold + 100p} {vddd})
vhigh high_drive 0 pwl(0 0 {carry} 0 {carry + 100p} {vddd} {carry + hold} {vddd} {carry + hold + 100p} 0)
rcode0 vssa code0 1k
rcode1 vssa code1 1k
rcode2 low_drive code2 1k
rcode3 low_drive code3 1k
rcode4 low_drive code4 1k
rcode5 low_drive code5 1k
rcode6 low_drive code6 1k
rcode7 low_drive code7 1k
rcode8 low_drive code8 1k
rcode9 high_drive code9 1k

* macro
xdut iref ioutp ioutn clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cal trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_wdata0 trim_wdata1 trim_wdata2 trim_wdata3 trim_wdata4 trim_wdata5 trim_we cal_busy cal_valid trim_rdata0 trim_rdata1 trim_rdata2 trim_rdata3 trim_rdata4 trim_rdata5 vdda vssa vddd vssa dash_steer_engine_cosim

* Trapezoidal steps at reltol=5e-5 cost about what gear costs at 1e-4, and the
* impulse agrees with gear at 3e-5 within 0.06 pV s at every corner, where gear at
* 1e-4 was up to 0.13 pV s away.
* The calibration buses float while every calibration switch is off, which leaves the
* operating point singular, so every node gets 1 TOhm to ground.
.options method=trap reltol=5e-5 klu rshunt=1e12
.control
save v(ioutp) v(ioutn) v(xdut.seg7)
* ngspice drops trtol to 1 in a circuit that holds XSPICE devices, so xtrtol restores
* the default.
set xtrtol=7
tran 1n 771n 0 2n
set wr_singlescale
set wr_vecnames
wrdata glitch.txt v(ioutp) v(ioutn) v(xdut.seg7)
.endc
.end
