* bleed_bias
* A copy of the trim's 8 uA bit, with its own source-leg switch held on and a
* cascode at the unit density, sets the gate of the PMOS bleeds of every trim.
* The bleed current then tracks the bit that restores it at code 32 over the
* corners.
.subckt bleed_bias vbleed vbias vcas vdda vssa vddd

* 8 uA sink and its switch, as bit 5 of a trim
xsink nsink vbias nsw vssa sg13_hv_nmos w=4u l=2u
xsw nsw vddd vssa vssa sg13_lv_nmos w=10u l=0.13u

* cascode at 2 um for 10 uA, so the sink's drain sits at the unit drain level
xcas vbleed vcas nsink vssa sg13_hv_nmos w=1.6u l=1u

* diode of the bleed mirror
xdio vbleed vbleed vdda vdda sg13_hv_pmos w=2u l=4u
.ends bleed_bias
