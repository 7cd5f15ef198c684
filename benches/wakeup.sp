* wakeup: power-down release to settled full scale, logic acting
.include ../analog/dash_steer_core.spice
.include ../analog/dash_steer.spice
.include supplies.inc
.include next_stage.inc
.param release=100n

* reference, on for the whole run
iref vdda_ref iref 50u

* clock, reset, power-down and code 1023, each through 1 kOhm
vclk clk_drive 0 pulse(0 {vddd} 9.95n 100p 100p 9.9n 20n)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 0 20n 0 20.1n {vddd})
rrst rst_drive rst_n 1k
vpd pd_drive 0 pwl(0 {vddd} {release} {vddd} {release + 100p} 0)
rpd pd_drive pd 1k
vcode code_drive 0 {vddd}
rcode0 code_drive code0 1k
rcode1 code_drive code1 1k
rcode2 code_drive code2 1k
rcode3 code_drive code3 1k
rcode4 code_drive code4 1k
rcode5 code_drive code5 1k
rcode6 code_drive code6 1k
rcode7 code_drive code7 1k
rcode8 code_drive code8 1k
rcode9 code_drive code9 1k

* macro
xdut iref ioutp ioutn clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vdda vssa vddd vssa dash_steer

* The wake-up time is read to 0.1 ns from a waveform that moves on the scale of
* nanoseconds, so the truncation error may be looser than the default: trtol=50
* takes a third fewer steps on the clock edges of the logic.
* The calibration buses float while every calibration switch is off, which leaves the
* operating point singular, so every node gets 1 TOhm to ground.
.options method=gear reltol=1e-4 klu trtol=50 rshunt=1e12
.control
save vsense_p#branch vsense_n#branch ioutp ioutn xdut.seg0
save @n.xdut.xcore.xkt0_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkt1_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkt2_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkt3_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkt4_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkt5_bus_a.xsw.nsg13_hv_nmos[ids]
save @n.xdut.xcore.xkt6_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkt7_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkt8_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkt9_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkt10_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkt11_bus_a.xsw.nsg13_hv_nmos[ids]
save @n.xdut.xcore.xkt12_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkt13_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkt14_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkb3_bus_a.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkb3_bus_b.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkb2_bus_a.xsw.nsg13_hv_nmos[ids]
save @n.xdut.xcore.xkb2_bus_b.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkb1_bus_b.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkb0_bus_b.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xks1_bus_b.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xks0_bus_b.xsw.nsg13_hv_nmos[ids] @n.xdut.xcore.xkscal_bus_b.xsw.nsg13_hv_nmos[ids]
tran 1n 1.1u 0 2n

* take the current of every calibration switch, which must stay off through the run
let ibus = abs(@n.xdut.xcore.xkt0_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt1_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt2_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt3_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt4_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt5_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt6_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt7_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt8_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt9_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt10_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt11_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt12_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt13_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt14_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb3_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb3_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb2_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb2_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb1_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb0_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xks1_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xks0_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkscal_bus_b.xsw.nsg13_hv_nmos[ids])
let bus_current_ua = vecmax(ibus) * 1e6
print bus_current_ua

set wr_singlescale
set wr_vecnames
wrdata wakeup.txt i(vsense_p) i(vsense_n) v(ioutp) v(ioutn) v(xdut.seg0)
.endc
.end
