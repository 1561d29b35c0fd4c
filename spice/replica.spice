* Calibration replica: one transconductor, reference divider, input and reset switches
.subckt replica refp refn rst int pd outp outn ctr vbr vcmfb vbp vbn vcm vdd vss

* core, the unit transconductor's devices
xm1 dn inp sp vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xm2 dp inn sn vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xm3 outn vcm dn vss sg13_lv_nmos w=160u l=0.5u ng=16 ad=30.4p as=33.4p pd=166u ps=191u
xm4 outp vcm dp vss sg13_lv_nmos w=160u l=0.5u ng=16 ad=30.4p as=33.4p pd=166u ps=191u
xr1 sp sn vss rppd w=1u l=26u b=0
xc1 sp sn cap_cmim w=5.6u l=5.6u
xm5 sp vbr vss vss sg13_lv_nmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u
xm6 sn vbr vss vss sg13_lv_nmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u
xm7 outp vbp vdd vdd sg13_lv_pmos w=84u l=8u ng=6 ad=15.96p as=20.16p pd=85.8u ps=113.4u
xm8 outn vbp vdd vdd sg13_lv_pmos w=84u l=8u ng=6 ad=15.96p as=20.16p pd=85.8u ps=113.4u
xm9 outp vcmfb vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm10 outn vcmfb vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* switched bias, off in power-down
* The outputs are pulled to vss while powered down, so that no node floats and power-up starts from
* a known state.
xm11 vbn pd_b vbr vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm12 vbr pd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm29 outp pd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm30 outn pd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* 2:7:2 divider of 10 kohm segments, 7/11 of the reference between the taps
xr2 refp r1 vss rppd w=1u l=27.5u b=0
xr3 r1 r2 vss rppd w=1u l=27.5u b=0
xr4 r2 r3 vss rppd w=1u l=27.5u b=0
xr5 r3 tapp vss rppd w=1u l=27.5u b=0
xr6 tapp r5 vss rppd w=1u l=27.5u b=0
xr7 r5 r6 vss rppd w=1u l=27.5u b=0
xr8 r6 r7 vss rppd w=1u l=27.5u b=0
xr9 r7 r8 vss rppd w=1u l=27.5u b=0
xr10 r8 r9 vss rppd w=1u l=27.5u b=0
xr11 r9 r10 vss rppd w=1u l=27.5u b=0
xr12 r10 ctr vss rppd w=1u l=27.5u b=0
xr13 ctr r12 vss rppd w=1u l=27.5u b=0
xr14 r12 r13 vss rppd w=1u l=27.5u b=0
xr15 r13 r14 vss rppd w=1u l=27.5u b=0
xr16 r14 r15 vss rppd w=1u l=27.5u b=0
xr17 r15 r16 vss rppd w=1u l=27.5u b=0
xr18 r16 r17 vss rppd w=1u l=27.5u b=0
xr19 r17 tapn vss rppd w=1u l=27.5u b=0
xr20 tapn r19 vss rppd w=1u l=27.5u b=0
xr21 r19 r20 vss rppd w=1u l=27.5u b=0
xr22 r20 r21 vss rppd w=1u l=27.5u b=0
xr23 r21 refn vss rppd w=1u l=27.5u b=0

* input selection: the taps while integrating, the centre tap otherwise
xm13 tapp int inp vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm14 tapp int_b inp vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm15 ctr int_b inp vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm16 ctr int inp vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm17 tapn int inn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm18 tapn int_b inn vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm19 ctr int_b inn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm20 ctr int inn vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output reset, 9.7 pF to within 1 mV inside one clock period
xm21 outp rst outn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xm22 outp rst_b outn vdd sg13_lv_pmos w=30u l=0.13u ng=6 ad=5.7p as=7.2p pd=32.3u ps=42.9u

* control inverters
xm23 int_b int vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm24 int_b int vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm25 rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm26 rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm27 pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm28 pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wiring, estimate
xcw1 sp vss cparasitic c=5f
xcw2 sn vss cparasitic c=5f
xcw3 dp vss cparasitic c=3f
xcw4 dn vss cparasitic c=3f
xcw5 inp vss cparasitic c=5f
xcw6 inn vss cparasitic c=5f
xcw7 outp vss cparasitic c=20f
xcw8 outn vss cparasitic c=20f
xcw9 vbr vss cparasitic c=5f
.ends replica
