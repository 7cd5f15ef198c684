* driver
* A cross-coupled level shifter pulls down fast and pulls up slowly, so each output
* inverter rises early and falls late. The rising gate nears vdda before the falling
* gate leaves it, so the gates cross high at the slow corner (switching bench) and
* one side of the pair always conducts unless the pair is parked.
.subckt driver in park gp gn vdda vssa vddd vssd

* complement in the logic domain
xinvn inb in vssd vssd sg13_lv_nmos w=0.5u l=0.13u
xinvp inb in vddd vddd sg13_lv_pmos w=1u l=0.13u

* level shifter, pull-downs sized to win at vddd 1.08 V against vdda 3.6 V
xpdn1 x in vssa vssa sg13_hv_nmos w=4u l=0.45u
xpdn2 xb inb vssa vssa sg13_hv_nmos w=4u l=0.45u
xlat1 x xb vdda vdda sg13_hv_pmos w=0.5u l=1u
xlat2 xb x vdda vdda sg13_hv_pmos w=0.5u l=1u

* output inverters, strong pull-up and weak pull-down raise the crossing
xgpp gp x pu vdda sg13_hv_pmos w=2u l=0.45u
xgpn gp x vssa vssa sg13_hv_nmos w=0.5u l=1u
xgnp gn xb pu vdda sg13_hv_pmos w=2u l=0.45u
xgnn gn xb vssa vssa sg13_hv_nmos w=0.5u l=1u

* park, both gates low while park is at vdda
* One head device serves both pull-ups, since only one of them rises at a time,
* and at six times a pull-up it takes little of its strength.
xhead pu park vdda vdda sg13_hv_pmos w=12u l=0.45u
xgpz gp park vssa vssa sg13_hv_nmos w=1u l=0.45u
xgnz gn park vssa vssa sg13_hv_nmos w=1u l=0.45u
.ends driver
