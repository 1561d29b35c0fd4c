* Unity-gain buffer between the biquads
.subckt buffer inp inn outp outn vcmfb vbp vbn vdd vss

* input pair, weak inversion at 100 uA
xm1 outn inp tail vss sg13_lv_nmos w=80u l=0.3u ng=8 ad=15.2p as=18.2p pd=83u ps=104u
xm2 outp inn tail vss sg13_lv_nmos w=80u l=0.3u ng=8 ad=15.2p as=18.2p pd=83u ps=104u
xm3 tail vbn vss vss sg13_lv_nmos w=60u l=1u ng=20 ad=11.4p as=12.2p pd=67.6u ps=81.5u

* diode loads at 85 uA
* Pair and diodes run in weak inversion, so the gain is near the ratio of their currents, and Ro is
* 1/gm, about 0.08/G. The pair takes 18% more current to make up for the output conductance.
xm4 outp outp shared vss sg13_lv_nmos w=80u l=0.3u ng=8 ad=15.2p as=18.2p pd=83u ps=104u
xm5 outn outn shared vss sg13_lv_nmos w=80u l=0.3u ng=8 ad=15.2p as=18.2p pd=83u ps=104u
xm6 shared vbn vss vss sg13_lv_nmos w=51u l=1u ng=17 ad=9.69p as=9.69p pd=57.7u ps=57.7u

* fixed sources, 150 uA
xm7 outp vbp vdd vdd sg13_lv_pmos w=420u l=8u ng=30 ad=79.8p as=84p pd=431u ps=459u
xm8 outn vbp vdd vdd sg13_lv_pmos w=420u l=8u ng=30 ad=79.8p as=84p pd=431u ps=459u

* trimmed sources, 20 uA under common-mode feedback
xm9 outp vcmfb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xm10 outn vcmfb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u

* wiring, estimate
xcw1 tail vss cparasitic c=5f
xcw2 shared vss cparasitic c=5f
xcw3 outp vss cparasitic c=10f
xcw4 outn vss cparasitic c=10f
.ends buffer
