* powerdown: analog supply current in power-down, bench reference off
.include ../analog/dash_steer_core.spice
.include ../analog/dash_steer.spice
.include supplies.inc
.include next_stage.inc
.param entry=900n

* reference, removed at entry
iref vdda_ref iref pwl(0 50u {entry} 50u {entry + 1n} 0)

* clock, stopped at entry while low
vclk clk_run 0 pulse(0 {vddd} 9.95n 100p 100p 9.9n 20n)
bclk clk_drive 0 v = time < {entry + 5n} ? v(clk_run) : 0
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
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
save vdda#branch vload#branch vsense_p#branch
tran 1n 3.3u 0 5n
* count the macro's own supply and the next stage's, both from the analog supply
let itotal = -(i(vdda) + i(vload))
meas tran iawake avg itotal from=850n to=890n
meas tran iasleep avg itotal from=2.9u to=3.3u
let idd_ua = iasleep * 1e6
let awake_ma = iawake * 1e3
print idd_ua awake_ma
.endc
.end
