* powerdown: analog supply current in power-down, bench reference off
.include ../analog/dash_steer_core.spice
.include ../analog/dash_steer_cosim.spice
.include supplies.inc
.include next_stage.inc
.param release=1020n entry=1900n

* reference, removed at entry
iref vdda_ref iref pwl(0 50u {entry} 50u {entry + 1n} 0)

* clock, 95 periods and then low from entry
* A behavioural source that gated a pulse on time stopped the run at ff, 3.0 V and
* 105 C with "timestep too small" on clk, so the clock is a pulse source with a count.
vclk clk_drive 0 pulse(0 {vddd} 9.95n 100p 100p 9.9n 20n 95)
rclk clk_drive clk 1k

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

* macro
xdut iref ioutp ioutn clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vdda vssa vddd vssa dash_steer_cosim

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
.endc
.end
