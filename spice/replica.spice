* Calibration replica: Miller integrator on four gm units, reference divider and tap selection
.subckt replica refp refn rst int swap pd outp outn loadp loadn up un sensep sensen c6 c5 c4 c3 c2 c1 c0 vcm vbn vbp
+ vpc vdd vss

* control
xm1 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xm2 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u
xm3 int_b int vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xm4 int_b int vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u
xm5 swap_b swap vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xm6 swap_b swap vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u
xm7 rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xm8 rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u

* tap selects, normal = int and not swap, reversed = int and swap
xm9 normal int_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xm10 normal swap vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xm11 normal_m int_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xm12 normal swap normal_m vdd sg13_lv_pmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xm13 reversed int_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xm14 reversed swap_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xm15 reversed_m int_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xm16 reversed swap_b reversed_m vdd sg13_lv_pmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xm17 normal_b normal vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xm18 normal_b normal vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u
xm19 reversed_b reversed vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xm20 reversed_b reversed vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u

* 2:7:2 divider of 88 equal 1.07 kohm segments, eight to a part
* The middle seven parts are also the transconductor's 1/4 attenuator, split 3:2:3 between the 2/pi taps.
* Taken in series rather than hung across the taps, its ratio is exact and the divider stays at 2/pi.
* The attenuated taps feed only gates, so the switches' on-resistance sets no ratio.
xr1 refp d1 vss rppd w=1u l=3.85u b=0
xr2 d1 d2 vss rppd w=1u l=3.85u b=0
xr3 d2 d3 vss rppd w=1u l=3.85u b=0
xr4 d3 d4 vss rppd w=1u l=3.85u b=0
xr5 d4 d5 vss rppd w=1u l=3.85u b=0
xr6 d5 d6 vss rppd w=1u l=3.85u b=0
xr7 d6 d7 vss rppd w=1u l=3.85u b=0
xr8 d7 d8 vss rppd w=1u l=3.85u b=0
xr9 d8 d9 vss rppd w=1u l=3.85u b=0
xr10 d9 d10 vss rppd w=1u l=3.85u b=0
xr11 d10 d11 vss rppd w=1u l=3.85u b=0
xr12 d11 d12 vss rppd w=1u l=3.85u b=0
xr13 d12 d13 vss rppd w=1u l=3.85u b=0
xr14 d13 d14 vss rppd w=1u l=3.85u b=0
xr15 d14 d15 vss rppd w=1u l=3.85u b=0
xr16 d15 tapp vss rppd w=1u l=3.85u b=0
xr17 tapp d17 vss rppd w=1u l=3.85u b=0
xr18 d17 d18 vss rppd w=1u l=3.85u b=0
xr19 d18 d19 vss rppd w=1u l=3.85u b=0
xr20 d19 d20 vss rppd w=1u l=3.85u b=0
xr21 d20 d21 vss rppd w=1u l=3.85u b=0
xr22 d21 d22 vss rppd w=1u l=3.85u b=0
xr23 d22 d23 vss rppd w=1u l=3.85u b=0
xr24 d23 d24 vss rppd w=1u l=3.85u b=0
xr25 d24 d25 vss rppd w=1u l=3.85u b=0
xr26 d25 d26 vss rppd w=1u l=3.85u b=0
xr27 d26 d27 vss rppd w=1u l=3.85u b=0
xr28 d27 d28 vss rppd w=1u l=3.85u b=0
xr29 d28 d29 vss rppd w=1u l=3.85u b=0
xr30 d29 d30 vss rppd w=1u l=3.85u b=0
xr31 d30 d31 vss rppd w=1u l=3.85u b=0
xr32 d31 d32 vss rppd w=1u l=3.85u b=0
xr33 d32 d33 vss rppd w=1u l=3.85u b=0
xr34 d33 d34 vss rppd w=1u l=3.85u b=0
xr35 d34 d35 vss rppd w=1u l=3.85u b=0
xr36 d35 d36 vss rppd w=1u l=3.85u b=0
xr37 d36 atp vss rppd w=1u l=3.85u b=0
xr38 atp d38 vss rppd w=1u l=3.85u b=0
xr39 d38 d39 vss rppd w=1u l=3.85u b=0
xr40 d39 d40 vss rppd w=1u l=3.85u b=0
xr41 d40 d41 vss rppd w=1u l=3.85u b=0
xr42 d41 d42 vss rppd w=1u l=3.85u b=0
xr43 d42 d43 vss rppd w=1u l=3.85u b=0
xr44 d43 ctr vss rppd w=1u l=3.85u b=0
xr45 ctr d45 vss rppd w=1u l=3.85u b=0
xr46 d45 d46 vss rppd w=1u l=3.85u b=0
xr47 d46 d47 vss rppd w=1u l=3.85u b=0
xr48 d47 d48 vss rppd w=1u l=3.85u b=0
xr49 d48 d49 vss rppd w=1u l=3.85u b=0
xr50 d49 d50 vss rppd w=1u l=3.85u b=0
xr51 d50 atn vss rppd w=1u l=3.85u b=0
xr52 atn d52 vss rppd w=1u l=3.85u b=0
xr53 d52 d53 vss rppd w=1u l=3.85u b=0
xr54 d53 d54 vss rppd w=1u l=3.85u b=0
xr55 d54 d55 vss rppd w=1u l=3.85u b=0
xr56 d55 d56 vss rppd w=1u l=3.85u b=0
xr57 d56 d57 vss rppd w=1u l=3.85u b=0
xr58 d57 d58 vss rppd w=1u l=3.85u b=0
xr59 d58 d59 vss rppd w=1u l=3.85u b=0
xr60 d59 d60 vss rppd w=1u l=3.85u b=0
xr61 d60 d61 vss rppd w=1u l=3.85u b=0
xr62 d61 d62 vss rppd w=1u l=3.85u b=0
xr63 d62 d63 vss rppd w=1u l=3.85u b=0
xr64 d63 d64 vss rppd w=1u l=3.85u b=0
xr65 d64 d65 vss rppd w=1u l=3.85u b=0
xr66 d65 d66 vss rppd w=1u l=3.85u b=0
xr67 d66 d67 vss rppd w=1u l=3.85u b=0
xr68 d67 d68 vss rppd w=1u l=3.85u b=0
xr69 d68 d69 vss rppd w=1u l=3.85u b=0
xr70 d69 d70 vss rppd w=1u l=3.85u b=0
xr71 d70 d71 vss rppd w=1u l=3.85u b=0
xr72 d71 tapn vss rppd w=1u l=3.85u b=0
xr73 tapn d73 vss rppd w=1u l=3.85u b=0
xr74 d73 d74 vss rppd w=1u l=3.85u b=0
xr75 d74 d75 vss rppd w=1u l=3.85u b=0
xr76 d75 d76 vss rppd w=1u l=3.85u b=0
xr77 d76 d77 vss rppd w=1u l=3.85u b=0
xr78 d77 d78 vss rppd w=1u l=3.85u b=0
xr79 d78 d79 vss rppd w=1u l=3.85u b=0
xr80 d79 d80 vss rppd w=1u l=3.85u b=0
xr81 d80 d81 vss rppd w=1u l=3.85u b=0
xr82 d81 d82 vss rppd w=1u l=3.85u b=0
xr83 d82 d83 vss rppd w=1u l=3.85u b=0
xr84 d83 d84 vss rppd w=1u l=3.85u b=0
xr85 d84 d85 vss rppd w=1u l=3.85u b=0
xr86 d85 d86 vss rppd w=1u l=3.85u b=0
xr87 d86 d87 vss rppd w=1u l=3.85u b=0
xr88 d87 refn vss rppd w=1u l=3.85u b=0

* tap selection, transmission gates at vcm
xm21 atp normal ui vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xm22 atp normal_b ui vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xm23 atn reversed ui vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xm24 atn reversed_b ui vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xm25 ctr int_b ui vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xm26 ctr int ui vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xm27 atn normal uj vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xm28 atn normal_b uj vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xm29 atp reversed uj vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xm30 atp reversed_b uj vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xm31 ctr int_b uj vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xm32 ctr int uj vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u

* local bias lines, cut and parked in power-down
* The shared lines pass through gates rather than being pulled, because every filter unit sits on them.
xm33 vbn pdb lbn vss sg13_lv_nmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u
xm34 lbn pd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u
xm35 vbp pd lbp vdd sg13_lv_pmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xm36 lbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u
xm37 vpc pd lpc vdd sg13_lv_pmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xm38 lpc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u

* The OTA drives outp and outn. Its sense resistors, the array and the reset switches hang on loadp and
* loadn, and the unit's CMFB senses on sensep and sensen. The level above joins each pair, so a bench can
* open the OTA's loops and the unit's CMFB loop on this very cell.

* transconductor, four filter units in parallel behind the 1/4 attenuator
* They sit on the filter's bias lines and cascode gates, so their small-signal G is a filter unit's in
* whatever region its input pair is, and each sees a quarter of the tap voltage, close to a filter
* unit's in-band swing. Their compression at that swing is a sixteenth of a single unit's.
xunit1 ui uj up un fb lbp lpc vcm lbn vdd vss gm
xunit2 ui uj up un fb lbp lpc vcm lbn vdd vss gm
xunit3 ui uj up un fb lbp lpc vcm lbn vdd vss gm
xunit4 ui uj up un fb lbp lpc vcm lbn vdd vss gm
xcmfb sensep sensen vcm fb lbn vdd vss cmfb

* OTA, each output's feedback on the unit output that pulls when its tap is high
xota up un outp outn loadp loadn ctr lbn pd pdb vdd vss ota
xarray loadp loadn un up c6 c5 c4 c3 c2 c1 c0 vdd vss replica_array

* reset across each side's feedback
xm44 loadp rst un vss sg13_lv_nmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xm45 loadp rst_b un vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.76p as=1.76p pd=9u ps=9u
xm46 loadn rst up vss sg13_lv_nmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xm47 loadn rst_b up vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.76p as=1.76p pd=9u ps=9u

* unit outputs parked high in power-down, as the OTA's
xm48 up pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u
xm49 un pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u

* wiring, estimate
xcw1 ui vss cparasitic c=10f
xcw2 uj vss cparasitic c=10f
xcw3 up vss cparasitic c=40f
xcw4 un vss cparasitic c=40f
xcw5 atp vss cparasitic c=3f
xcw11 atn vss cparasitic c=3f
xcw6 lbn vss cparasitic c=10f
xcw7 lbp vss cparasitic c=10f
xcw8 lpc vss cparasitic c=10f
xcw9 fb vss cparasitic c=10f
xcw10 ctr vss cparasitic c=5f
.ends replica
