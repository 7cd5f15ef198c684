* next stage
* Each output sees 400 ohm of rppd to the load supply and 0.5 pF of cap_cmim. The
* ammeters read the current that the macro sinks from each output.
vsense_p vdda_load loadp 0
vsense_n vdda_load loadn 0
xrloadp loadp ioutp vssa rppd w=4u l=5.9u
xrloadn loadn ioutn vssa rppd w=4u l=5.9u
xcloadp ioutp vssa cap_cmim w=18.2u l=18.2u
xcloadn ioutn vssa cap_cmim w=18.2u l=18.2u
