* powerdown: analog supply current in power-down, bench reference off
.include ../analog/dash_steer_core.spice
.include ../analog/dash_steer.spice
.include supplies.inc
.include next_stage.inc
.param entry=900n

* reference, removed at entry
iref vdda_ref iref pwl(0 50u {entry} 50u {entry + 1n} 0)

* clock, 45 periods and then low from entry
* A behavioural source that gated a pulse on time stopped the run at ff, 3.0 V and
* 105 C with "timestep too small" on clk, so the clock is a plain piecewise-linear source.
vclk clk_drive 0 pwl(
+ 0 0 9.95n 0 10.05n {vddd} 19.95n {vddd} 20.05n 0 29.95n 0 30.05n {vddd} 39.95n {vddd}
+ 40.05n 0 49.95n 0 50.05n {vddd} 59.95n {vddd} 60.05n 0 69.95n 0 70.05n {vddd} 79.95n {vddd}
+ 80.05n 0 89.95n 0 90.05n {vddd} 99.95n {vddd} 100.05n 0 109.95n 0 110.05n {vddd} 119.95n {vddd}
+ 120.05n 0 129.95n 0 130.05n {vddd} 139.95n {vddd} 140.05n 0 149.95n 0 150.05n {vddd} 159.95n {vddd}
+ 160.05n 0 169.95n 0 170.05n {vddd} 179.95n {vddd} 180.05n 0 189.95n 0 190.05n {vddd} 199.95n {vddd}
+ 200.05n 0 209.95n 0 210.05n {vddd} 219.95n {vddd} 220.05n 0 229.95n 0 230.05n {vddd} 239.95n {vddd}
+ 240.05n 0 249.95n 0 250.05n {vddd} 259.95n {vddd} 260.05n 0 269.95n 0 270.05n {vddd} 279.95n {vddd}
+ 280.05n 0 289.95n 0 290.05n {vddd} 299.95n {vddd} 300.05n 0 309.95n 0 310.05n {vddd} 319.95n {vddd}
+ 320.05n 0 329.95n 0 330.05n {vddd} 339.95n {vddd} 340.05n 0 349.95n 0 350.05n {vddd} 359.95n {vddd}
+ 360.05n 0 369.95n 0 370.05n {vddd} 379.95n {vddd} 380.05n 0 389.95n 0 390.05n {vddd} 399.95n {vddd}
+ 400.05n 0 409.95n 0 410.05n {vddd} 419.95n {vddd} 420.05n 0 429.95n 0 430.05n {vddd} 439.95n {vddd}
+ 440.05n 0 449.95n 0 450.05n {vddd} 459.95n {vddd} 460.05n 0 469.95n 0 470.05n {vddd} 479.95n {vddd}
+ 480.05n 0 489.95n 0 490.05n {vddd} 499.95n {vddd} 500.05n 0 509.95n 0 510.05n {vddd} 519.95n {vddd}
+ 520.05n 0 529.95n 0 530.05n {vddd} 539.95n {vddd} 540.05n 0 549.95n 0 550.05n {vddd} 559.95n {vddd}
+ 560.05n 0 569.95n 0 570.05n {vddd} 579.95n {vddd} 580.05n 0 589.95n 0 590.05n {vddd} 599.95n {vddd}
+ 600.05n 0 609.95n 0 610.05n {vddd} 619.95n {vddd} 620.05n 0 629.95n 0 630.05n {vddd} 639.95n {vddd}
+ 640.05n 0 649.95n 0 650.05n {vddd} 659.95n {vddd} 660.05n 0 669.95n 0 670.05n {vddd} 679.95n {vddd}
+ 680.05n 0 689.95n 0 690.05n {vddd} 699.95n {vddd} 700.05n 0 709.95n 0 710.05n {vddd} 719.95n {vddd}
+ 720.05n 0 729.95n 0 730.05n {vddd} 739.95n {vddd} 740.05n 0 749.95n 0 750.05n {vddd} 759.95n {vddd}
+ 760.05n 0 769.95n 0 770.05n {vddd} 779.95n {vddd} 780.05n 0 789.95n 0 790.05n {vddd} 799.95n {vddd}
+ 800.05n 0 809.95n 0 810.05n {vddd} 819.95n {vddd} 820.05n 0 829.95n 0 830.05n {vddd} 839.95n {vddd}
+ 840.05n 0 849.95n 0 850.05n {vddd} 859.95n {vddd} 860.05n 0 869.95n 0 870.05n {vddd} 879.95n {vddd}
+ 880.05n 0 889.95n 0 890.05n {vddd} 899.95n {vddd} 900.05n 0)
rclk clk_drive clk 1k

* reset, power-down at entry, code 255, each through 1 kOhm
vrst rst_drive 0 pwl(0 0 20n 0 20.1n {vddd})
rrst rst_drive rst_n 1k
vpd pd_drive 0 pwl(0 0 {entry} 0 {entry + 100p} {vddd})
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

* macro
xdut iref ioutp ioutn clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 vdda vssa vddd vssa dash_steer

* A node left floating in power-down must not stop the operating point, so every node
* gets 1 TOhm to ground, which adds 3.3 pA of supply current for each node at vdda.
*
* The figure is the mean of a static current, so the truncation error may be looser
* than the default: trtol=50 takes a third fewer steps on the clock edges of the logic.
.options method=gear reltol=1e-4 klu rshunt=1e12 trtol=50
.control
save vdda#branch vload#branch vsense_p#branch vsense_n#branch ioutp ioutn xdut.seg0
tran 1n 3.3u 0 5n
* count the macro's own supply and the next stage's, both from the analog supply
let itotal = -(i(vdda) + i(vload))
meas tran iawake avg itotal from=850n to=890n
meas tran iasleep avg itotal from=2.9u to=3.3u
let idd_ua = iasleep * 1e6
let awake_ma = iawake * 1e3
print idd_ua awake_ma

* judge both outputs from the release of reset, except the 5 ns after the lines move
let isum = i(vsense_p) + i(vsense_n)
let vlow = (v(ioutp) + v(ioutn) - abs(v(ioutp) - v(ioutn))) / 2
meas tran isettled avg isum from=850n to=890n
meas tran vline max v(xdut.seg0) from=850n to=890n
let vline_half = vline / 2
meas tran tlines when v(xdut.seg0)=$&vline_half rise=1
let tafter = tlines + 5n
meas tran ipeak_before max isum from=20n to=$&tlines
meas tran ipeak_after max isum from=$&tafter to=890n
meas tran vlow_before min vlow from=20n to=$&tlines
meas tran vlow_after min vlow from=$&tafter to=890n
meas tran irelease find isum at=$&tlines
let ipeak = (ipeak_before + ipeak_after + abs(ipeak_before - ipeak_after)) / 2
let reset_sum_overshoot_pct = (ipeak / isettled - 1) * 100
let reset_output_min_v = (vlow_before + vlow_after - abs(vlow_before - vlow_after)) / 2
let reset_release_error_pct = abs(irelease / isettled - 1) * 100
print tlines reset_sum_overshoot_pct reset_output_min_v reset_release_error_pct
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt itotal i(vsense_p)
.endc
.end
