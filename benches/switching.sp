* switching: switch common nodes through code changes on the core
.include ../analog/dash_steer_core.spice
.include supplies.inc
.include next_stage.inc
.include switching_lines.inc

* reference, sleep and hold lines
iref vdda_ref iref 50u
vsleep sleep_drive 0 0
rsleep sleep_drive sleep 1k
vhold hold_drive 0 0
rhold hold_drive hold 1k

* The calibration buses float while every calibration switch is off, which leaves the
* operating point singular, so every node gets 1 TOhm to ground. With KLU the operating
* point still failed its gmin stepping at typical, so the deck keeps the default solver.
.options method=gear reltol=1e-4 rshunt=1e12
.control
tran 0.1n 200n 0 0.5n
* take the lowest common node over every switch pair
meas tran low_t0 min v(xcore.ct0) from=15n to=200n
meas tran low_t1 min v(xcore.ct1) from=15n to=200n
meas tran low_t2 min v(xcore.ct2) from=15n to=200n
meas tran low_t3 min v(xcore.ct3) from=15n to=200n
meas tran low_t4 min v(xcore.ct4) from=15n to=200n
meas tran low_t5 min v(xcore.ct5) from=15n to=200n
meas tran low_t6 min v(xcore.ct6) from=15n to=200n
meas tran low_t7 min v(xcore.ct7) from=15n to=200n
meas tran low_t8 min v(xcore.ct8) from=15n to=200n
meas tran low_t9 min v(xcore.ct9) from=15n to=200n
meas tran low_t10 min v(xcore.ct10) from=15n to=200n
meas tran low_t11 min v(xcore.ct11) from=15n to=200n
meas tran low_t12 min v(xcore.ct12) from=15n to=200n
meas tran low_t13 min v(xcore.ct13) from=15n to=200n
meas tran low_t14 min v(xcore.ct14) from=15n to=200n
meas tran low_b0 min v(xcore.cb0) from=15n to=200n
meas tran low_b1 min v(xcore.cb1) from=15n to=200n
meas tran low_b2 min v(xcore.cb2) from=15n to=200n
meas tran low_b3 min v(xcore.cb3) from=15n to=200n
let vcommon_min_v = low_t0
if low_t1 < vcommon_min_v
  let vcommon_min_v = low_t1
end
if low_t2 < vcommon_min_v
  let vcommon_min_v = low_t2
end
if low_t3 < vcommon_min_v
  let vcommon_min_v = low_t3
end
if low_t4 < vcommon_min_v
  let vcommon_min_v = low_t4
end
if low_t5 < vcommon_min_v
  let vcommon_min_v = low_t5
end
if low_t6 < vcommon_min_v
  let vcommon_min_v = low_t6
end
if low_t7 < vcommon_min_v
  let vcommon_min_v = low_t7
end
if low_t8 < vcommon_min_v
  let vcommon_min_v = low_t8
end
if low_t9 < vcommon_min_v
  let vcommon_min_v = low_t9
end
if low_t10 < vcommon_min_v
  let vcommon_min_v = low_t10
end
if low_t11 < vcommon_min_v
  let vcommon_min_v = low_t11
end
if low_t12 < vcommon_min_v
  let vcommon_min_v = low_t12
end
if low_t13 < vcommon_min_v
  let vcommon_min_v = low_t13
end
if low_t14 < vcommon_min_v
  let vcommon_min_v = low_t14
end
if low_b0 < vcommon_min_v
  let vcommon_min_v = low_b0
end
if low_b1 < vcommon_min_v
  let vcommon_min_v = low_b1
end
if low_b2 < vcommon_min_v
  let vcommon_min_v = low_b2
end
if low_b3 < vcommon_min_v
  let vcommon_min_v = low_b3
end
print vcommon_min_v

* take the gate level where gp and gn cross after every edge of t0 and b0
meas tran vdda_v find v(vdda) at=10n
meas tran cross_t0_20n find v(xcore.gpt0) when v(xcore.gpt0)=v(xcore.gnt0) td=20n cross=1
meas tran cross_t0_40n find v(xcore.gpt0) when v(xcore.gpt0)=v(xcore.gnt0) td=40n cross=1
meas tran cross_t0_60n find v(xcore.gpt0) when v(xcore.gpt0)=v(xcore.gnt0) td=60n cross=1
meas tran cross_t0_160n find v(xcore.gpt0) when v(xcore.gpt0)=v(xcore.gnt0) td=160n cross=1
meas tran cross_t0_180n find v(xcore.gpt0) when v(xcore.gpt0)=v(xcore.gnt0) td=180n cross=1
meas tran cross_b0_20n find v(xcore.gpb0) when v(xcore.gpb0)=v(xcore.gnb0) td=20n cross=1
meas tran cross_b0_40n find v(xcore.gpb0) when v(xcore.gpb0)=v(xcore.gnb0) td=40n cross=1
meas tran cross_b0_60n find v(xcore.gpb0) when v(xcore.gpb0)=v(xcore.gnb0) td=60n cross=1
meas tran cross_b0_80n find v(xcore.gpb0) when v(xcore.gpb0)=v(xcore.gnb0) td=80n cross=1
meas tran cross_b0_100n find v(xcore.gpb0) when v(xcore.gpb0)=v(xcore.gnb0) td=100n cross=1
meas tran cross_b0_120n find v(xcore.gpb0) when v(xcore.gpb0)=v(xcore.gnb0) td=120n cross=1
meas tran cross_b0_140n find v(xcore.gpb0) when v(xcore.gpb0)=v(xcore.gnb0) td=140n cross=1
meas tran cross_b0_160n find v(xcore.gpb0) when v(xcore.gpb0)=v(xcore.gnb0) td=160n cross=1
meas tran cross_b0_180n find v(xcore.gpb0) when v(xcore.gpb0)=v(xcore.gnb0) td=180n cross=1
let crossings = vector(14)
let crossings[0] = cross_t0_20n
let crossings[1] = cross_t0_40n
let crossings[2] = cross_t0_60n
let crossings[3] = cross_t0_160n
let crossings[4] = cross_t0_180n
let crossings[5] = cross_b0_20n
let crossings[6] = cross_b0_40n
let crossings[7] = cross_b0_60n
let crossings[8] = cross_b0_80n
let crossings[9] = cross_b0_100n
let crossings[10] = cross_b0_120n
let crossings[11] = cross_b0_140n
let crossings[12] = cross_b0_160n
let crossings[13] = cross_b0_180n
let gate_cross_min_v = vecmin(crossings)
let gate_cross_max_v = vecmax(crossings)
let gate_cross_min_ratio = gate_cross_min_v / vdda_v
let gate_cross_max_ratio = gate_cross_max_v / vdda_v
print gate_cross_min_v gate_cross_max_v gate_cross_min_ratio gate_cross_max_ratio
.endc
.end
