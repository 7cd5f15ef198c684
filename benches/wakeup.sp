* wakeup: power-down release to settled full scale, logic acting
.include ../analog/dash_steer_core.spice
.include ../analog/dash_steer_engine_cosim.spice
.include supplies.inc
.include next_stage.inc
.include engine_nodeset.inc
.include trim_writes.inc
.param release=100n write=50n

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

* macro, with t0 and b2 written through the trim port at write, while pd is high
xdut iref ioutp ioutn clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cal trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_wdata0 trim_wdata1 trim_wdata2 trim_wdata3 trim_wdata4 trim_wdata5 trim_we cal_busy cal_valid trim_rdata0 trim_rdata1 trim_rdata2 trim_rdata3 trim_rdata4 trim_rdata5 vdda vssa vddd vssa dash_steer_engine_cosim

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
save @n.xdut.xcore.xcmp.xnd.nsg13_hv_nmos[ids] @n.xdut.xcore.xcmp.xnr.nsg13_hv_nmos[ids] @n.xdut.xcore.xcmp.xnba.nsg13_hv_nmos[ids] @n.xdut.xcore.xcmp.xnbb.nsg13_hv_nmos[ids] @n.xdut.xcore.xcmp.xnsw.nsg13_hv_nmos[ids]
save xdut.trim_b2_0 xdut.trim_b2_1 xdut.trim_b2_2 xdut.trim_b2_3 xdut.trim_b2_4 xdut.trim_b2_5 xdut.trim_b3_0 xdut.trim_b3_1 xdut.trim_b3_2 xdut.trim_b3_3 xdut.trim_b3_4 xdut.trim_b3_5
save xdut.trim_t0_0 xdut.trim_t0_1 xdut.trim_t0_2 xdut.trim_t0_3 xdut.trim_t0_4 xdut.trim_t0_5 xdut.trim_t1_0 xdut.trim_t1_1 xdut.trim_t1_2 xdut.trim_t1_3 xdut.trim_t1_4 xdut.trim_t1_5
save xdut.trim_t2_0 xdut.trim_t2_1 xdut.trim_t2_2 xdut.trim_t2_3 xdut.trim_t2_4 xdut.trim_t2_5 xdut.trim_t3_0 xdut.trim_t3_1 xdut.trim_t3_2 xdut.trim_t3_3 xdut.trim_t3_4 xdut.trim_t3_5
save xdut.trim_t4_0 xdut.trim_t4_1 xdut.trim_t4_2 xdut.trim_t4_3 xdut.trim_t4_4 xdut.trim_t4_5 xdut.trim_t5_0 xdut.trim_t5_1 xdut.trim_t5_2 xdut.trim_t5_3 xdut.trim_t5_4 xdut.trim_t5_5
save xdut.trim_t6_0 xdut.trim_t6_1 xdut.trim_t6_2 xdut.trim_t6_3 xdut.trim_t6_4 xdut.trim_t6_5 xdut.trim_t7_0 xdut.trim_t7_1 xdut.trim_t7_2 xdut.trim_t7_3 xdut.trim_t7_4 xdut.trim_t7_5
save xdut.trim_t8_0 xdut.trim_t8_1 xdut.trim_t8_2 xdut.trim_t8_3 xdut.trim_t8_4 xdut.trim_t8_5 xdut.trim_t9_0 xdut.trim_t9_1 xdut.trim_t9_2 xdut.trim_t9_3 xdut.trim_t9_4 xdut.trim_t9_5
save xdut.trim_t10_0 xdut.trim_t10_1 xdut.trim_t10_2 xdut.trim_t10_3 xdut.trim_t10_4 xdut.trim_t10_5 xdut.trim_t11_0 xdut.trim_t11_1 xdut.trim_t11_2 xdut.trim_t11_3 xdut.trim_t11_4 xdut.trim_t11_5
save xdut.trim_t12_0 xdut.trim_t12_1 xdut.trim_t12_2 xdut.trim_t12_3 xdut.trim_t12_4 xdut.trim_t12_5 xdut.trim_t13_0 xdut.trim_t13_1 xdut.trim_t13_2 xdut.trim_t13_3 xdut.trim_t13_4 xdut.trim_t13_5
save xdut.trim_t14_0 xdut.trim_t14_1 xdut.trim_t14_2 xdut.trim_t14_3 xdut.trim_t14_4 xdut.trim_t14_5
* ngspice drops trtol to 1 in a circuit that holds XSPICE devices, so xtrtol restores
* the value above.
set xtrtol=50
tran 1n 1.1u 0 2n

* take the current of every calibration switch, which must stay off through the run
let ibus = abs(@n.xdut.xcore.xkt0_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt1_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt2_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt3_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt4_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt5_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt6_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt7_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt8_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt9_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt10_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt11_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt12_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt13_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt14_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb3_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb3_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb2_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb2_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb1_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb0_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xks1_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xks0_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkscal_bus_b.xsw.nsg13_hv_nmos[ids])
let bus_current_ua = vecmax(ibus) * 1e6
print bus_current_ua

* take the comparator's bias and signal sinks, which must stay off outside a calibration
let icmp = abs(@n.xdut.xcore.xcmp.xnd.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xcmp.xnr.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xcmp.xnba.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xcmp.xnbb.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xcmp.xnsw.nsg13_hv_nmos[ids])
let comparator_current_ua = vecmax(icmp) * 1e6
print comparator_current_ua

set wr_singlescale
set wr_vecnames
wrdata wakeup.txt i(vsense_p) i(vsense_n) v(ioutp) v(ioutn) v(xdut.seg0)
wrdata trims.txt v(xdut.trim_b2_0) v(xdut.trim_b2_1) v(xdut.trim_b2_2) v(xdut.trim_b2_3) v(xdut.trim_b2_4) v(xdut.trim_b2_5) v(xdut.trim_b3_0) v(xdut.trim_b3_1) v(xdut.trim_b3_2) v(xdut.trim_b3_3) v(xdut.trim_b3_4) v(xdut.trim_b3_5) v(xdut.trim_t0_0) v(xdut.trim_t0_1) v(xdut.trim_t0_2) v(xdut.trim_t0_3) v(xdut.trim_t0_4) v(xdut.trim_t0_5) v(xdut.trim_t1_0) v(xdut.trim_t1_1) v(xdut.trim_t1_2) v(xdut.trim_t1_3) v(xdut.trim_t1_4) v(xdut.trim_t1_5) v(xdut.trim_t2_0) v(xdut.trim_t2_1) v(xdut.trim_t2_2) v(xdut.trim_t2_3) v(xdut.trim_t2_4) v(xdut.trim_t2_5) v(xdut.trim_t3_0) v(xdut.trim_t3_1) v(xdut.trim_t3_2) v(xdut.trim_t3_3) v(xdut.trim_t3_4) v(xdut.trim_t3_5) v(xdut.trim_t4_0) v(xdut.trim_t4_1) v(xdut.trim_t4_2) v(xdut.trim_t4_3) v(xdut.trim_t4_4) v(xdut.trim_t4_5) v(xdut.trim_t5_0) v(xdut.trim_t5_1) v(xdut.trim_t5_2) v(xdut.trim_t5_3) v(xdut.trim_t5_4) v(xdut.trim_t5_5) v(xdut.trim_t6_0) v(xdut.trim_t6_1) v(xdut.trim_t6_2) v(xdut.trim_t6_3) v(xdut.trim_t6_4) v(xdut.trim_t6_5) v(xdut.trim_t7_0) v(xdut.trim_t7_1) v(xdut.trim_t7_2) v(xdut.trim_t7_3) v(xdut.trim_t7_4) v(xdut.trim_t7_5) v(xdut.trim_t8_0) v(xdut.trim_t8_1) v(xdut.trim_t8_2) v(xdut.trim_t8_3) v(xdut.trim_t8_4) v(xdut.trim_t8_5) v(xdut.trim_t9_0) v(xdut.trim_t9_1) v(xdut.trim_t9_2) v(xdut.trim_t9_3) v(xdut.trim_t9_4) v(xdut.trim_t9_5) v(xdut.trim_t10_0) v(xdut.trim_t10_1) v(xdut.trim_t10_2) v(xdut.trim_t10_3) v(xdut.trim_t10_4) v(xdut.trim_t10_5) v(xdut.trim_t11_0) v(xdut.trim_t11_1) v(xdut.trim_t11_2) v(xdut.trim_t11_3) v(xdut.trim_t11_4) v(xdut.trim_t11_5) v(xdut.trim_t12_0) v(xdut.trim_t12_1) v(xdut.trim_t12_2) v(xdut.trim_t12_3) v(xdut.trim_t12_4) v(xdut.trim_t12_5) v(xdut.trim_t13_0) v(xdut.trim_t13_1) v(xdut.trim_t13_2) v(xdut.trim_t13_3) v(xdut.trim_t13_4) v(xdut.trim_t13_5) v(xdut.trim_t14_0) v(xdut.trim_t14_1) v(xdut.trim_t14_2) v(xdut.trim_t14_3) v(xdut.trim_t14_4) v(xdut.trim_t14_5)
.endc
.end
