* cal_switch
* Same width and length as the group's own switch, so the common node sits at the
* same level whether the group is steered to an output or to a calibration bus, and
* the cascode sees no change of its drain when the group is measured.
.subckt cal_switch gate common bus vssa weight=1
xsw bus gate common vssa sg13_hv_nmos w={0.5u*weight} l=0.45u
.ends cal_switch
