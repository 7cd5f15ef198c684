* comparator
* Each bus is held by a flipped voltage follower (xm1a, xm1b), so it stays at lvl
* whatever the group's current, and lvl sits a triode drop of about 0.5 V below vdda.
* The stages after sense are scaled copies of the mref diode, so the trip lies where
* the two bus currents are equal. After enable rises the buses and the reference take
* about 0.5 us to settle, so the first decision must start no earlier.
.subckt comparator bus_a bus_b chop enable out vdda vssa vddd vssd

* chop level shifter
* The complement is made with hv devices, which leak far less than lv ones at
* 105 C. The wide pull-up makes up for its threshold at vddd 1.08 V.
xcinvn chopb chop vssd vssd sg13_hv_nmos w=0.5u l=0.45u
xcinvp chopb chop vddd vddd sg13_hv_pmos w=2u l=0.45u
* pull-downs sized to win at vddd 1.08 V against vdda 3.6 V, as in the driver
xcpd1 cx chop vssa vssa sg13_hv_nmos w=4u l=0.45u
xcpd2 cxb chopb vssa vssa sg13_hv_nmos w=4u l=0.45u
xclat1 cx cxb vdda vdda sg13_hv_pmos w=0.5u l=1u
xclat2 cxb cx vdda vdda sg13_hv_pmos w=0.5u l=1u

* enable level shifter
xeinvn enb enable vssd vssd sg13_hv_nmos w=0.5u l=0.45u
xeinvp enb enable vddd vddd sg13_hv_pmos w=2u l=0.45u
xepd1 ex enable vssa vssa sg13_hv_nmos w=4u l=0.45u
xepd2 exb enb vssa vssa sg13_hv_nmos w=4u l=0.45u
xelat1 ex exb vdda vdda sg13_hv_pmos w=0.5u l=1u
xelat2 exb ex vdda vdda sg13_hv_pmos w=0.5u l=1u

* chopper, 60 um so that 160 uA drops about 20 mV
xsa bus_a cxb ina vdda sg13_hv_pmos w=60u l=0.45u ng=6
xsb bus_b cxb inb vdda sg13_hv_pmos w=60u l=0.45u ng=6
xxa bus_a cx inb vdda sg13_hv_pmos w=60u l=0.45u ng=6
xxb bus_b cx ina vdda sg13_hv_pmos w=60u l=0.45u ng=6

* bias, 3 uA set by vdda less a threshold across a long device
xps nbias ex vdda vdda sg13_hv_pmos w=0.3u l=10u
* 4 um long, as every sink mirrored from it
xnd nbias nbias vssa vssa sg13_hv_nmos w=1u l=4u

* bus level
* xpr runs in triode with its gate on vb, so the drop is about sqrt(2 I / beta)
* and carries no threshold: 0.45 V at slow, 0.52 V at typical, 0.61 V at fast.
xpr lvl vb vdda vdda sg13_hv_pmos w=1u l=2.5u
* replica of xm1a at a quarter of its width and current
xm1r vb vb lvl lvl sg13_hv_pmos w=4u l=1u
xnr vb nbias vssa vssa sg13_hv_nmos w=1u l=4u
* 0.34 pF keeps the level loop from ringing at enable
xclvl lvl vssa cap_cmim w=15u l=15u

* input a
* 72 um x 2 um leaves the input saturated at 160 uA within a 0.45 V drop, and its
* area keeps the flicker noise below the white noise above 100 kHz.
xpia ina ga vdda vdda sg13_hv_pmos w=72u l=2u ng=8
* follower and its sink at 12 uA, four copies of the bias, and xm1r a quarter
* of the follower
xm1a ga vb ina ina sg13_hv_pmos w=16u l=1u ng=2
xnba ga nbias vssa vssa sg13_hv_nmos w=4u l=4u ng=4
* 2.4 pF makes the gate the dominant pole of the follower loop, under 5 % overshoot
xcga ga vdda cap_cmim w=40u l=40u
* pull-up, small since it only holds the gate
xpua ga exb vdda vdda sg13_hv_pmos w=1u l=0.45u

* input b
xpib inb gb vdda vdda sg13_hv_pmos w=72u l=2u ng=8
xm1b gb vb inb inb sg13_hv_pmos w=16u l=1u ng=2
xnbb gb nbias vssa vssa sg13_hv_nmos w=4u l=4u ng=4
xcgb gb vdda cap_cmim w=40u l=40u
xpub gb exb vdda vdda sg13_hv_pmos w=1u l=0.45u

* follower gates off with enable low
xpuv vb exb vdda vdda sg13_hv_pmos w=1u l=0.45u

* difference
* Each input is copied at twice its current, which halves the noise power that the
* copies add at the input.
xpma sense ga vdda vdda sg13_hv_pmos w=144u l=2u ng=16
xpmb mref gb vdda vdda sg13_hv_pmos w=144u l=2u ng=16
* 4 um long for matching and flicker noise, 80 um wide so that mref stays below
* 1.3 V at 340 uA
xn1 mref mref nsrc vssa sg13_hv_nmos w=80u l=4u ng=16
xn2 sense mref nsrc vssa sg13_hv_nmos w=80u l=4u ng=16
* 154 kOhm, so 0.1 uA moves sense by 11 to 14 mV, and with the capacitance of sense
* a pole near 7 MHz, which sets both the decision time and the noise bandwidth
xre sense mref vssa rppd w=0.5u l=300u

* gain, a quarter and an eighth of the mref diode, so each trip is at mref
xn3 fold sense nsrc vssa sg13_hv_nmos w=20u l=4u ng=4
xpd2 fold fold vdda vdda sg13_hv_pmos w=36u l=2u ng=4
xp4 full fold vdda vdda sg13_hv_pmos w=18u l=2u ng=2
xn5 full mref nsrc vssa sg13_hv_nmos w=10u l=4u ng=2
* small inverter, since only the level down hangs on rail
xivp rail full vdda vdda sg13_hv_pmos w=1u l=0.45u
xivn rail full nsrc vssa sg13_hv_nmos w=0.5u l=0.45u

* source switch and rail pull-up for enable low
* Every signal nmos sits on nsrc, so with xnsw open the wide copies leak into
* floating nodes rather than from vdda. 40 um drops about 30 mV at 160 uA.
xnsw nsrc exb vssa vssa sg13_hv_nmos w=40u l=0.45u ng=4
xrpu rail exb vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* level down, hv so that the rail's full vdda swing may reach the gates, with a
* wide pull-up for its threshold at vddd 1.08 V
xodp out rail vddd vddd sg13_hv_pmos w=2u l=0.45u
xodn out rail vssd vssd sg13_hv_nmos w=0.5u l=0.45u
.ends comparator
