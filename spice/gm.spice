* Unit transconductor
.subckt gm inp inn outp outn vcmfb vbp vpc vnc vbn vdd vss wsrc=168u wsink=96u wtrim=28u rdeg=26u

* input pair
xm1 dn inp sp vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm2 dp inn sn vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* degeneration, G near 150 uS
* Every unit keeps 26 um, b1's two drawn units too. Only the damping unit of biquad B's node 2 takes
* another length, to set its G apart from a unit's.
xr1 sp sn vss rppd w=1u l={rdeg} b=0

* lead on the source-node pole
* Its area follows 1/rdeg so that the zero stays on the pole.
xc1 sp sn cap_cmim w=5.6u l={5.6u*26u/rdeg}

* sinks
xm3 sp vbn vss vss sg13_lv_nmos w={wsink} l=0.5u ng=8 ad={0.19u*wsink} as={0.2275u*wsink}
+ pd={wsink+3.04u} ps={wsink+2*wsink/8+3.64u}
xm4 sn vbn vss vss sg13_lv_nmos w={wsink} l=0.5u ng=8 ad={0.19u*wsink} as={0.2275u*wsink}
+ pd={wsink+3.04u} ps={wsink+2*wsink/8+3.64u}

* NMOS cascodes
xm9 outn vnc dn vss sg13_lv_nmos w=160u l=0.5u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xm10 outp vnc dp vss sg13_lv_nmos w=160u l=0.5u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u

* fixed sources
* PMOS fingers stay at 10 um or less, because the kit's PMOS loses most of its current above about
* 16 um a finger. Mirrors keep one finger width on both sides.
xm5 pp vbp vdd vdd sg13_lv_pmos w={wsrc} l=1u ng=16 ad={0.19u*wsrc} as={0.20875u*wsrc}
+ pd={wsrc+6.08u} ps={1.125*wsrc+6.68u}
xm6 pn vbp vdd vdd sg13_lv_pmos w={wsrc} l=1u ng=16 ad={0.19u*wsrc} as={0.20875u*wsrc}
+ pd={wsrc+6.08u} ps={1.125*wsrc+6.68u}

* trimmed sources, a quarter of the current
* They are short, at the fixed sources' density, to keep the CMFB gate node light with five units on it.
xm7 pp vcmfb vdd vdd sg13_lv_pmos w={wtrim} l=0.5u ng=4 ad={0.19u*wtrim} as={0.265u*wtrim}
+ pd={wtrim+1.52u} ps={1.5*wtrim+2.12u}
xm8 pn vcmfb vdd vdd sg13_lv_pmos w={wtrim} l=0.5u ng=4 ad={0.19u*wtrim} as={0.265u*wtrim}
+ pd={wtrim+1.52u} ps={1.5*wtrim+2.12u}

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
