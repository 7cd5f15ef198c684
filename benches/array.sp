* array: operating point of the unit array alone, every group drain held
.include ../analog/bias.spice

* supplies and reference, 50 uA with 100 MOhm of output resistance
vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda iref 50u
rref vdda iref 100meg

* bias, awake
vsleep sleep_hv 0 0
vawake awake_hv 0 {vdd}
vhold hold_hv 0 0
vrelease release_hv 0 {vdd}
xbias iref vbias vcas sleep_hv awake_hv hold_hv release_hv vdda vssa bias

* cascode source level
* One unit under one cascode at the core's density gives the drain level that the
* cascode row holds at this corner. A unity buffer copies it to every group.
xlevelcas vdda vcas level vssa sg13_hv_nmos w=2u l=1u
xlevelunit level vbias vssa vssa sg13_hv_nmos w=5u l=2u
ehold held 0 level 0 1

* array, each group drain through its own ammeter
vmeas_t0 held t0 0
vmeas_t1 held t1 0
vmeas_t2 held t2 0
vmeas_t3 held t3 0
vmeas_t4 held t4 0
vmeas_t5 held t5 0
vmeas_t6 held t6 0
vmeas_t7 held t7 0
vmeas_t8 held t8 0
vmeas_t9 held t9 0
vmeas_t10 held t10 0
vmeas_t11 held t11 0
vmeas_t12 held t12 0
vmeas_t13 held t13 0
vmeas_t14 held t14 0
vmeas_b0 held b0 0
vmeas_b1 held b1 0
vmeas_b2 held b2 0
vmeas_b3 held b3 0
vmeas_dump held dump 0
xarray t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 dump vbias vssa unit_array

.options reltol=1e-6 abstol=1e-14
.control
op
set wr_vecnames
set wr_singlescale
wrdata groups.txt v(level) i(vmeas_t0) i(vmeas_t1) i(vmeas_t2) i(vmeas_t3) i(vmeas_t4) i(vmeas_t5) i(vmeas_t6) i(vmeas_t7) i(vmeas_t8) i(vmeas_t9) i(vmeas_t10) i(vmeas_t11) i(vmeas_t12) i(vmeas_t13) i(vmeas_t14) i(vmeas_b0) i(vmeas_b1) i(vmeas_b2) i(vmeas_b3) i(vmeas_dump)
let level_v = v(level)
print level_v
.endc
.end
