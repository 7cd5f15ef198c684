* bias
* The reference runs through a replica of the unit stack, five units under a cascode
* of the same current density, so each replica unit sits at the array's own drain
* voltage and the 5:1 ratio carries no DIBL error.
.subckt bias iref vbias vcas sleep_hv awake_hv vdda vssa

* reference path switch, opens iref in power-down
xsw iref awake_hv vbias vssa sg13_hv_nmos w=4u l=0.45u

* replica stack, bottom gates from the top of the stack
xrcas vbias vcas nrep vssa sg13_hv_nmos w=10u l=1u ng=2
xrep1 nrep vbias vssa vssa sg13_hv_nmos w=5u l=2u
xrep2 nrep vbias vssa vssa sg13_hv_nmos w=5u l=2u
xrep3 nrep vbias vssa vssa sg13_hv_nmos w=5u l=2u
xrep4 nrep vbias vssa vssa sg13_hv_nmos w=5u l=2u
xrep5 nrep vbias vssa vssa sg13_hv_nmos w=5u l=2u

* cascode gate branch, one unit mirrored up into a 10 uA source
xsink vp vbias vssa vssa sg13_hv_nmos w=5u l=2u
xpdio vp vp vdda vdda sg13_hv_pmos w=2u l=2u
xpsrc vcas vp vdda vdda sg13_hv_pmos w=2u l=2u

* cascode gate stack
* The diode matches a cascode at unit density. The long device under it runs in
* triode with its gate on vcas and sets the unit drains near Vdsat + 0.15 V, rising
* with temperature as Vdsat does.
xcdio vcas vcas ndrn vssa sg13_hv_nmos w=2u l=1u
xtri ndrn vcas vssa vssa sg13_hv_nmos w=1u l=4u

* power-down parking
xpk1 vbias sleep_hv vssa vssa sg13_hv_nmos w=1u l=0.45u
xpk2 nrep sleep_hv vssa vssa sg13_hv_nmos w=1u l=0.45u
xpk3 vcas sleep_hv vssa vssa sg13_hv_nmos w=1u l=0.45u
xpk4 ndrn sleep_hv vssa vssa sg13_hv_nmos w=1u l=0.45u
xpk5 vp awake_hv vdda vdda sg13_hv_pmos w=1u l=0.45u
.ends bias
