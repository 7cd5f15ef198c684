* bias
* The reference runs through a replica of the unit stack, five units under a cascode
* of the same current density, so each replica unit sits at the array's own drain
* voltage and the 5:1 ratio carries no DIBL error.
.subckt bias iref vbias vcas sleep_hv awake_hv hold_hv release_hv vdda vssa

* reference path switch, opens iref in power-down
xsw iref awake_hv vbias vssa sg13_hv_nmos w=4u l=0.45u

* replica stack, bottom gates from the top of the stack
xrcas vbias vcas nrep vssa sg13_hv_nmos w=10u l=1u ng=2
xrep1 nrep vbias vssa vssa sg13_hv_nmos w=5u l=2u
xrep2 nrep vbias vssa vssa sg13_hv_nmos w=5u l=2u
xrep3 nrep vbias vssa vssa sg13_hv_nmos w=5u l=2u
xrep4 nrep vbias vssa vssa sg13_hv_nmos w=5u l=2u
xrep5 nrep vbias vssa vssa sg13_hv_nmos w=5u l=2u

* cascode gate branch, two units mirrored up into a 20 uA source
* 20 uA halves the source impedance that the cascode gates see against 10 uA.
xsink1 vp vbias vssa vssa sg13_hv_nmos w=5u l=2u
xsink2 vp vbias vssa vssa sg13_hv_nmos w=5u l=2u
xpdio vp vp vdda vdda sg13_hv_pmos w=4u l=2u
xpsrc vcas vp vdda vdda sg13_hv_pmos w=4u l=2u

* cascode gate stack
* The diode matches a cascode at unit density. The long device under it runs in
* triode with its gate on vcas and sets the unit drains near Vdsat + 0.15 V, rising
* with temperature as Vdsat does. The switch under it opens the stack while vcas is
* parked high.
xcdio vcas vcas ndrn vssa sg13_hv_nmos w=4u l=1u
xtri ndrn vcas nsw vssa sg13_hv_nmos w=2u l=4u
xswc nsw awake_hv vssa vssa sg13_hv_nmos w=4u l=0.45u

* vcas decoupling
* 10 pF against 1.3 pF of cascode gates takes the code-step kick on vcas from about
* 10 mV to 2 mV, and it keeps vbias out of the unit drains' way.
xccas vcas vssa cap_cmim w=82u l=82u

* charge path of the decoupling, four more copies of the branch while hold_hv is high
* Each copy has the finger widths of the branch, so vcas sits at one level with or
* without it. Its gates are switched rather than its current path, so the release
* puts no step on vbias or vcas.
xbpsrc vcas gbp vdda vdda sg13_hv_pmos w=16u l=2u ng=4
xbgn vp hold_hv gbp vssa sg13_hv_nmos w=1u l=0.45u
xbgp vp release_hv gbp vdda sg13_hv_pmos w=1u l=0.45u
xbgk gbp hold_hv vdda vdda sg13_hv_pmos w=1u l=0.45u
xbcdio vcas vcas nbd vssa sg13_hv_nmos w=16u l=1u ng=4
xbtri nbd gbt nbs vssa sg13_hv_nmos w=8u l=4u ng=4
xbswc nbs awake_hv vssa vssa sg13_hv_nmos w=16u l=0.45u ng=4
xbtn vcas hold_hv gbt vssa sg13_hv_nmos w=1u l=0.45u
xbtp vcas release_hv gbt vdda sg13_hv_pmos w=1u l=0.45u
xbtk gbt release_hv vssa vssa sg13_hv_nmos w=1u l=0.45u

* power-down parking
* vcas is parked at vdda, so the replica cascode conducts from the first moment of a
* release and 50 uA never charges vbias against an open replica.
xpk1 vbias sleep_hv vssa vssa sg13_hv_nmos w=1u l=0.45u
xpk2 nrep sleep_hv vssa vssa sg13_hv_nmos w=1u l=0.45u
xpk3 vcas awake_hv vdda vdda sg13_hv_pmos w=1u l=0.45u
xpk5 vp awake_hv vdda vdda sg13_hv_pmos w=1u l=0.45u
.ends bias
