* trim_dac
* The bleed feeds a fixed 8 uA into the group net from vdda, which the group's
* cascode then carries less, and the six bits add binary currents back, so code 32
* restores the group's own current and the range runs both ways. Every bit is an
* hv sink on vbias whose lv switch sits in its source leg: the group net rises to
* about vdda less a threshold whenever vcas is parked, which no lv device could stand.
.subckt trim_dac group vbias vbleed bit0 bit1 bit2 bit3 bit4 bit5 vdda vssa

* bleed, 8 uA into the group net from vdda, mirrored from bleed_bias
* A narrow cascode beside the group's own, drain on vdda, took 9.2, 11.7 and 7.9 uA
* at typical, slow and fast, so the bleed is a mirror of a copy of bit 5 instead.
xbleed group vbleed vdda vdda sg13_hv_pmos w=2u l=4u

* trim bits, 0.25 uA to 8 uA against 10 uA for the 5 um x 2 um unit
* Narrow devices carry more than their W/L, so the lower bits are lengthened
* to the steps that a typical operating point gives.
xi5 group vbias n5 vssa sg13_hv_nmos w=4u l=2u
xi4 group vbias n4 vssa sg13_hv_nmos w=2u l=2u
xi3 group vbias n3 vssa sg13_hv_nmos w=1u l=2.1u
xi2 group vbias n2 vssa sg13_hv_nmos w=0.5u l=2.45u
xi1 group vbias n1 vssa sg13_hv_nmos w=0.5u l=4.2u
xi0 group vbias n0 vssa sg13_hv_nmos w=0.5u l=7.5u

* source-leg switches, wide enough that the drop costs under 1 % of each bit
xs5 n5 bit5 vssa vssa sg13_lv_nmos w=10u l=0.13u
xs4 n4 bit4 vssa vssa sg13_lv_nmos w=5u l=0.13u
xs3 n3 bit3 vssa vssa sg13_lv_nmos w=2.5u l=0.13u
xs2 n2 bit2 vssa vssa sg13_lv_nmos w=1.25u l=0.13u
xs1 n1 bit1 vssa vssa sg13_lv_nmos w=0.6u l=0.13u
xs0 n0 bit0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends trim_dac
