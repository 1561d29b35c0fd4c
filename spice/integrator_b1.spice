* Biquad B, node 1: the drawn integrator
.subckt integrator_b1 inp inn fbp fbn outp outn sensep sensen vcm vbn vbp vpc line22 line21 line20 line19 line18 line17
+ line16 line15 line14 line13 line12 line11 line10 line9 line8 line7 line6 line5 line4 line3 line2 line1
+ line0 vdd vss

* input and feedback units
xu1 inp inn outp outn cfb vbp vpc vcm vbn vdd vss gm
xu2 fbp fbn outp outn cfb vbp vpc vcm vbn vdd vss gm

* common mode
* The sense inputs are ports of their own, joined to the outputs one level up, so a bench can open
* the loop there.
xcm sensep sensen vcm cfb vbn vdd vss cmfb

* capacitor array
xk outp outn line4 line3 line2 line1 line0 line9 line8 line7 line6 line5 line14 line13 line12 line11 line10
+ line19 line18 line17 line16 line15 line20 line21 line22 vss cap_array cu=1.7186p cfix=1.1523p r=0.0096
.ends integrator_b1
