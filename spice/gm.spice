* Unit transconductor
.subckt gm inp inn outp outn vcmfb vbp vbn vcm vdd vss

* input pair, moderate inversion at 40 uA
xm1 dn inp sp vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xm2 dp inn sn vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u

* cascodes on vcm, weak inversion
* Their gates sit on vcm, so the input drains settle at vcm less a weak-inversion Vgs, about 0.15 V
* above the input sources. The input pair alone reaches an intrinsic gain near 20 at Vds = Vgs.
xm9 outn vcm dn vss sg13_lv_nmos w=160u l=0.5u ng=16 ad=30.4p as=33.4p pd=166u ps=191u
xm10 outp vcm dp vss sg13_lv_nmos w=160u l=0.5u ng=16 ad=30.4p as=33.4p pd=166u ps=191u

* degeneration sets G near 150 uS
xr1 sp sn vss rppd w=1u l=26u b=0

* lead for the source-node pole
* The source nodes and the rppd form a pole near 500 MHz, 2 degrees of lag at 20 MHz. This cap puts a zero
* on it, so each integrator stays within a few tenths of a degree of 90 in the 20 MHz mode.
xc1 sp sn cap_cmim w=5.6u l=5.6u

* sinks, 4 x the bias reference finger
xm3 sp vbn vss vss sg13_lv_nmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u
xm4 sn vbn vss vss sg13_lv_nmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u

* fixed sources, 30 uA, long for low gout
xm5 outp vbp vdd vdd sg13_lv_pmos w=84u l=8u ng=6 ad=15.96p as=20.16p pd=85.8u ps=113.4u
xm6 outn vbp vdd vdd sg13_lv_pmos w=84u l=8u ng=6 ad=15.96p as=20.16p pd=85.8u ps=113.4u

* trimmed sources, 5 uA under common-mode feedback
* These stay short and small so that the feedback gate node stays fast with five units on it.
xm7 outp vcmfb vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm8 outn vcmfb vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wiring, estimate
xcw1 sp vss cparasitic c=5f
xcw2 sn vss cparasitic c=5f
xcw3 dp vss cparasitic c=3f
xcw4 dn vss cparasitic c=3f
.ends gm
