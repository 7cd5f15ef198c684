* powerdown: analog supply current in power-down, bench reference off
.include ../analog/dash_steer_core.spice
.include ../analog/dash_steer_cosim.spice
.include supplies.inc
.include next_stage.inc
.include logic_nodeset.inc
.include rest_nodeset.inc
.include trim_writes.inc
.param release=1020n entry=1900n write=1100n

* reference, removed at entry
iref vdda_ref iref pwl(0 50u {entry} 50u {entry + 1n} 0)

* clock of the logic, 50 MHz rising at 10 ns, stopped low from entry
* Only the logic in d_cosim reads clk, so it is a digital oscillator gated by an enable
* that falls just after the clock's last fall.
vclock_control clock_control 0 1
aclock clock_control clock_free clock_source
.model clock_source d_osc cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
vclock_enable clock_enable_drive 0 pwl(0 1 {entry + 0.5n} 1 {entry + 0.6n} 0)
aclock_enable [clock_enable_drive] [clock_enable] clock_enable_bridge
.model clock_enable_bridge adc_bridge in_low=0.5 in_high=0.5
aclock_gate [clock_free clock_enable] clk clock_gate
.model clock_gate d_and

* reset, power-down at entry, code 255, each through 1 kOhm
* The front end acts through d_cosim, which holds the macro awake at the operating point,
* so rst_n stays low for 1 us while vcas and vbias are parked.
vrst rst_drive 0 pwl(0 0 {release} 0 {release + 100p} {vddd})
rrst rst_drive rst_n 1k
vpd pd_drive 0 pwl(0 0 {entry} 0 {entry + 100p} {vddd})
rpd pd_drive pd 1k
vcode code_drive 0 {vddd}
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

* macro, with t0 and b2 written through the trim port at write
xdut iref ioutp ioutn clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cal trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_wdata0 trim_wdata1 trim_wdata2 trim_wdata3 trim_wdata4 trim_wdata5 trim_we cal_busy cal_valid trim_rdata0 trim_rdata1 trim_rdata2 trim_rdata3 trim_rdata4 trim_rdata5 vdda vssa vddd vssa dash_steer_cosim

* A node left floating in power-down must not stop the operating point, so every node
* gets 1 TOhm to ground, which adds 3.3 pA of supply current for each node at vdda.
*
* The figure is the mean of a static current, so the truncation error may be looser
* than the default: trtol=50 takes a third fewer steps on the clock edges.
.options method=gear reltol=1e-4 klu rshunt=1e12 trtol=50
.control
save vdda#branch vload#branch vsense_p#branch vsense_n#branch ioutp ioutn xdut.seg0 v(vdda) xdut.xcore.vcas xdut.xcore.vbias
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
tran 1n 4.3u 0 5n

* check that vcas and vbias are parked at the release
meas tran vdda_release find v(vdda) at=1020n
meas tran vcas_release find v(xdut.xcore.vcas) at=1020n
meas tran vbias_release find v(xdut.xcore.vbias) at=1020n
let vcas_park_mv = (vdda_release - vcas_release) * 1e3
let vbias_park_mv = vbias_release * 1e3
print vcas_park_mv vbias_park_mv

* count the macro's own supply and the next stage's, both from the analog supply
let itotal = -(i(vdda) + i(vload))
meas tran iawake avg itotal from=1850n to=1890n
meas tran iasleep avg itotal from=3.9u to=4.3u
let idd_ua = iasleep * 1e6
let awake_ma = iawake * 1e3

* judge both outputs from the release of reset, except the 5 ns after the lines move
let isum = i(vsense_p) + i(vsense_n)
let vlow = (v(ioutp) + v(ioutn) - abs(v(ioutp) - v(ioutn))) / 2
meas tran isettled avg isum from=1850n to=1890n
meas tran vline max v(xdut.seg0) from=1850n to=1890n
let vline_half = vline / 2
meas tran tlines when v(xdut.seg0)=$&vline_half rise=1 td=1020n
let tafter = tlines + 5n
meas tran ipeak_before max isum from=1020n to=$&tlines
meas tran ipeak_after max isum from=$&tafter to=1890n
meas tran vlow_before min vlow from=1020n to=$&tlines
meas tran vlow_after min vlow from=$&tafter to=1890n
let tbefore = tlines - 1n
meas tran irelease find isum at=$&tbefore
let ipeak = (ipeak_before + ipeak_after + abs(ipeak_before - ipeak_after)) / 2
let reset_sum_overshoot_pct = (ipeak / isettled - 1) * 100
let reset_output_min_v = (vlow_before + vlow_after - abs(vlow_before - vlow_after)) / 2
let reset_release_error_pct = abs(irelease / isettled - 1) * 100

* take the current of every calibration switch, which must stay off through the run
let ibus = abs(@n.xdut.xcore.xkt0_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt1_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt2_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt3_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt4_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt5_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt6_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt7_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt8_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt9_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt10_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt11_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt12_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt13_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkt14_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb3_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb3_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb2_bus_a.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb2_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb1_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkb0_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xks1_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xks0_bus_b.xsw.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xkscal_bus_b.xsw.nsg13_hv_nmos[ids])
meas tran ibus_max max ibus from=20n to=4.3u
let bus_current_ua = ibus_max * 1e6
print bus_current_ua

* take the comparator's bias and signal sinks, which must stay off outside a calibration
let icmp = abs(@n.xdut.xcore.xcmp.xnd.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xcmp.xnr.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xcmp.xnba.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xcmp.xnbb.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xcmp.xnsw.nsg13_hv_nmos[ids])
meas tran icmp_max max icmp from=20n to=4.3u
let comparator_current_ua = icmp_max * 1e6
print comparator_current_ua

* give the release figures only from a parked start
* The power-down current is taken 2 us after entry and gives its figure in any case.
print idd_ua awake_ma
if (vcas_park_mv < 1) & (vbias_park_mv < 1)
  print tlines reset_sum_overshoot_pct reset_output_min_v reset_release_error_pct
else
  echo "powerdown: vcas or vbias not parked at the release of rst_n, no release figure"
end
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt itotal i(vsense_p)
wrdata trims.txt v(xdut.trim_b2_0) v(xdut.trim_b2_1) v(xdut.trim_b2_2) v(xdut.trim_b2_3) v(xdut.trim_b2_4) v(xdut.trim_b2_5) v(xdut.trim_b3_0) v(xdut.trim_b3_1) v(xdut.trim_b3_2) v(xdut.trim_b3_3) v(xdut.trim_b3_4) v(xdut.trim_b3_5) v(xdut.trim_t0_0) v(xdut.trim_t0_1) v(xdut.trim_t0_2) v(xdut.trim_t0_3) v(xdut.trim_t0_4) v(xdut.trim_t0_5) v(xdut.trim_t1_0) v(xdut.trim_t1_1) v(xdut.trim_t1_2) v(xdut.trim_t1_3) v(xdut.trim_t1_4) v(xdut.trim_t1_5) v(xdut.trim_t2_0) v(xdut.trim_t2_1) v(xdut.trim_t2_2) v(xdut.trim_t2_3) v(xdut.trim_t2_4) v(xdut.trim_t2_5) v(xdut.trim_t3_0) v(xdut.trim_t3_1) v(xdut.trim_t3_2) v(xdut.trim_t3_3) v(xdut.trim_t3_4) v(xdut.trim_t3_5) v(xdut.trim_t4_0) v(xdut.trim_t4_1) v(xdut.trim_t4_2) v(xdut.trim_t4_3) v(xdut.trim_t4_4) v(xdut.trim_t4_5) v(xdut.trim_t5_0) v(xdut.trim_t5_1) v(xdut.trim_t5_2) v(xdut.trim_t5_3) v(xdut.trim_t5_4) v(xdut.trim_t5_5) v(xdut.trim_t6_0) v(xdut.trim_t6_1) v(xdut.trim_t6_2) v(xdut.trim_t6_3) v(xdut.trim_t6_4) v(xdut.trim_t6_5) v(xdut.trim_t7_0) v(xdut.trim_t7_1) v(xdut.trim_t7_2) v(xdut.trim_t7_3) v(xdut.trim_t7_4) v(xdut.trim_t7_5) v(xdut.trim_t8_0) v(xdut.trim_t8_1) v(xdut.trim_t8_2) v(xdut.trim_t8_3) v(xdut.trim_t8_4) v(xdut.trim_t8_5) v(xdut.trim_t9_0) v(xdut.trim_t9_1) v(xdut.trim_t9_2) v(xdut.trim_t9_3) v(xdut.trim_t9_4) v(xdut.trim_t9_5) v(xdut.trim_t10_0) v(xdut.trim_t10_1) v(xdut.trim_t10_2) v(xdut.trim_t10_3) v(xdut.trim_t10_4) v(xdut.trim_t10_5) v(xdut.trim_t11_0) v(xdut.trim_t11_1) v(xdut.trim_t11_2) v(xdut.trim_t11_3) v(xdut.trim_t11_4) v(xdut.trim_t11_5) v(xdut.trim_t12_0) v(xdut.trim_t12_1) v(xdut.trim_t12_2) v(xdut.trim_t12_3) v(xdut.trim_t12_4) v(xdut.trim_t12_5) v(xdut.trim_t13_0) v(xdut.trim_t13_1) v(xdut.trim_t13_2) v(xdut.trim_t13_3) v(xdut.trim_t13_4) v(xdut.trim_t13_5) v(xdut.trim_t14_0) v(xdut.trim_t14_1) v(xdut.trim_t14_2) v(xdut.trim_t14_3) v(xdut.trim_t14_4) v(xdut.trim_t14_5)
.endc
.end
