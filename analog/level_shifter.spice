* level_shifter
* Static line from the logic to a vdda-level gate, with no current once it has
* flipped. out follows in and outb is its complement.
.subckt level_shifter in out outb vdda vssa vddd vssd

* complement in the logic domain
xinvn inb in vssd vssd sg13_lv_nmos w=0.5u l=0.13u
xinvp inb in vddd vddd sg13_lv_pmos w=1u l=0.13u

* cross-coupled latch, pull-downs sized to win at vddd 1.08 V against vdda 3.6 V
xpdn1 outb in vssa vssa sg13_hv_nmos w=4u l=0.45u
xpdn2 out inb vssa vssa sg13_hv_nmos w=4u l=0.45u
xlat1 outb out vdda vdda sg13_hv_pmos w=0.5u l=1u
xlat2 out outb vdda vdda sg13_hv_pmos w=0.5u l=1u
.ends level_shifter
