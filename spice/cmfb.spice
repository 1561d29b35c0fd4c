* Common-mode feedback of one integrator node
.subckt cmfb outp outn vcm vcmfb vbp vbn vdd vss

* output pair against vcm
xm1 dump outp tp vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm2 vcmfb vcm tp vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm3 tp vbn vss vss sg13_lv_nmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* second pair, summed into the same load
xm4 dump outn tn vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm5 vcmfb vcm tn vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm6 tn vbn vss vss sg13_lv_nmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* loads, one trimmed source each
* The dump diode gives the output devices the same drain voltage as the vcm devices, so DIBL adds no offset.
xm7 vcmfb vcmfb vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm10 dump dump vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* fixed-source reference, 10 uA into 2 of the 6 fingers of a unit source
xm8 vbp vbn vss vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm9 vbp vbp vdd vdd sg13_lv_pmos w=28u l=8u ng=2 ad=5.32p as=9.52p pd=28.8u ps=57.4u

* wiring, estimate
xcw1 vcmfb vss cparasitic c=10f
xcw2 vbp vss cparasitic c=10f
xcw3 tp vss cparasitic c=2f
xcw4 tn vss cparasitic c=2f
xcw5 dump vss cparasitic c=2f
.ends cmfb
