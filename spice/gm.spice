* Unit transconductor
.subckt gm inp inn outp outn vcmfb vbp vpc vnc vbn vdd vss rdeg=21.5u

* input pair
xm1 dn inp sp vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm2 dp inn sn vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* degeneration, G near 159 uS at typical
* Every unit keeps 21.5 um, b1's two drawn units too. Only the damping unit of biquad B's node 2 takes
* another length, to set its G apart from a unit's.
xr1 sp sn vss rppd w=1u l={rdeg} b=0

* lead on the source-node pole
* Its area follows 1/rdeg so that the zero stays on the pole. At 21.5 um it leaves the unit's loss less
* lag at 20 MHz near -0.07 deg at typical, the value the filter's capacitors are fitted to.
xc1 sp sn cap_cmim w={7.79u*sqrt(21.5u/rdeg)} l={7.79u*sqrt(21.5u/rdeg)}

* sinks, 28 uA at typical
* The current devices make most of the filter's noise, and at a given G their noise power goes with
* their current. So the unit runs at three quarters of the current that its window first took, and
* the shorter degeneration above keeps G. Fingers keep their 12 um width, since the kit's
* current density moves with finger width.
xm3 sp vbn vss vss sg13_lv_nmos w=72u l=0.5u ng=6 ad=13.68p as=17.28p pd=74.28u ps=98.88u
xm4 sn vbn vss vss sg13_lv_nmos w=72u l=0.5u ng=6 ad=13.68p as=17.28p pd=74.28u ps=98.88u

* NMOS cascodes
xm9 outn vnc dn vss sg13_lv_nmos w=160u l=0.5u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xm10 outp vnc dp vss sg13_lv_nmos w=160u l=0.5u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u

* fixed sources
* PMOS fingers stay at 10 um or less, because the kit's PMOS loses most of its current above about
* 16 um a finger. Mirrors keep one finger width on both sides.
xm5 pp vbp vdd vdd sg13_lv_pmos w=126u l=1u ng=12 ad=23.94p as=27.09p pd=130.56u ps=152.16u
xm6 pn vbp vdd vdd sg13_lv_pmos w=126u l=1u ng=12 ad=23.94p as=27.09p pd=130.56u ps=152.16u

* trimmed sources, a quarter of the current
* They are short, at the fixed sources' density, to keep the CMFB gate node light with five units on it.
xm7 pp vcmfb vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3 ad=5.04p as=5.04p pd=29.44u ps=29.44u
xm8 pn vcmfb vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3 ad=5.04p as=5.04p pd=29.44u ps=29.44u

* PMOS cascodes
xm11 outp vpc pp vdd sg13_lv_pmos w=320u l=0.5u ng=32 ad=60.8p as=63.8p pd=332.16u ps=352.76u
xm12 outn vpc pn vdd sg13_lv_pmos w=320u l=0.5u ng=32 ad=60.8p as=63.8p pd=332.16u ps=352.76u

* wiring, estimate
xcw1 sp vss cparasitic c=5f
xcw2 sn vss cparasitic c=5f
xcw3 dp vss cparasitic c=3f
xcw4 dn vss cparasitic c=3f
xcw5 pp vss cparasitic c=3f
xcw6 pn vss cparasitic c=3f
.ends gm
