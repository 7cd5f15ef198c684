* sub_cell
* A fraction of a unit sink under its own cascode, both at the array's current
* density, so the cell's drain sits at the unit drain level and its current is
* the fraction of a unit's. The width is scaled at the unit's length so that the
* cell tracks the array over the corners.
.subckt sub_cell common vbias vcas vssa fraction=0.5

* sink, a fraction of the 5 um x 2 um unit
xsink drain vbias vssa vssa sg13_hv_nmos w={5u*fraction} l=2u

* cascode, 2 um of width a unit as in the cascode row
xcas common vcas drain vssa sg13_hv_nmos w={2u*fraction} l=1u
.ends sub_cell
