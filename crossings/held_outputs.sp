* held_outputs: code sweep of the core with both outputs held at 1.75 V
.include ../analog/dash_steer_core.spice

* supplies and reference, 50 uA with 100 MOhm of output resistance
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vref vdda_ref 0 {vdd}
iref vdda_ref iref 50u
rref vdda_ref iref 100meg

* outputs held at the lowest pin voltage that every row must meet
vheld_p ioutp 0 1.75
vheld_n ioutn 0 1.75

* code and lines, each through 1 kOhm
vcode code 0 0
bseg0 seg0_drive 0 v = floor((v(code) + 0.5) / 16) > 0 ? {vddd} : 0
bseg1 seg1_drive 0 v = floor((v(code) + 0.5) / 16) > 1 ? {vddd} : 0
bseg2 seg2_drive 0 v = floor((v(code) + 0.5) / 16) > 2 ? {vddd} : 0
bseg3 seg3_drive 0 v = floor((v(code) + 0.5) / 16) > 3 ? {vddd} : 0
bseg4 seg4_drive 0 v = floor((v(code) + 0.5) / 16) > 4 ? {vddd} : 0
bseg5 seg5_drive 0 v = floor((v(code) + 0.5) / 16) > 5 ? {vddd} : 0
bseg6 seg6_drive 0 v = floor((v(code) + 0.5) / 16) > 6 ? {vddd} : 0
bseg7 seg7_drive 0 v = floor((v(code) + 0.5) / 16) > 7 ? {vddd} : 0
bseg8 seg8_drive 0 v = floor((v(code) + 0.5) / 16) > 8 ? {vddd} : 0
bseg9 seg9_drive 0 v = floor((v(code) + 0.5) / 16) > 9 ? {vddd} : 0
bseg10 seg10_drive 0 v = floor((v(code) + 0.5) / 16) > 10 ? {vddd} : 0
bseg11 seg11_drive 0 v = floor((v(code) + 0.5) / 16) > 11 ? {vddd} : 0
bseg12 seg12_drive 0 v = floor((v(code) + 0.5) / 16) > 12 ? {vddd} : 0
bseg13 seg13_drive 0 v = floor((v(code) + 0.5) / 16) > 13 ? {vddd} : 0
bseg14 seg14_drive 0 v = floor((v(code) + 0.5) / 16) > 14 ? {vddd} : 0
bbit0 bit0_drive 0 v = (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2)) * {vddd}
bbit1 bit1_drive 0 v = (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)) * {vddd}
bbit2 bit2_drive 0 v = (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)) * {vddd}
bbit3 bit3_drive 0 v = (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16)) * {vddd}
rseg0 seg0_drive seg0 1k
rseg1 seg1_drive seg1 1k
rseg2 seg2_drive seg2 1k
rseg3 seg3_drive seg3 1k
rseg4 seg4_drive seg4 1k
rseg5 seg5_drive seg5 1k
rseg6 seg6_drive seg6 1k
rseg7 seg7_drive seg7 1k
rseg8 seg8_drive seg8 1k
rseg9 seg9_drive seg9 1k
rseg10 seg10_drive seg10 1k
rseg11 seg11_drive seg11 1k
rseg12 seg12_drive seg12 1k
rseg13 seg13_drive seg13 1k
rseg14 seg14_drive seg14 1k
rbit0 bit0_drive bit0 1k
rbit1 bit1_drive bit1 1k
rbit2 bit2_drive bit2 1k
rbit3 bit3_drive bit3 1k
vsleep sleep_drive 0 0
rsleep sleep_drive sleep 1k
vhold hold_drive 0 0
rhold hold_drive hold 1k

* sub-LSB lines low, trims at code 32, calibration lines at rest
vtrim_high trim_high 0 {vddd}
rsub0 vssa sub0 1k
rsub1 vssa sub1 1k

* macro core
xcore vdda vssa vddd vssa iref ioutp ioutn sleep hold seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bit0 bit1 bit2 bit3 sub0 sub1 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa vssa vssa vssa trim_high vssa vssa cmp_out dash_steer_core

.options reltol=1e-5 abstol=1e-13
.control
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
let isink_p = -i(vheld_p)
let isink_n = -i(vheld_n)
wrdata sweep.txt isink_p isink_n
.endc
.end
