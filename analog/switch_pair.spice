* switch_pair
* Width follows the group weight at 0.5 um a unit, so every pair runs at one
* current density and its common node sits at one level.
.subckt switch_pair gp gn outp outn common vssa weight=1
xsp outp gp common vssa sg13_hv_nmos w={0.5u*weight} l=0.45u
xsn outn gn common vssa sg13_hv_nmos w={0.5u*weight} l=0.45u
.ends switch_pair
