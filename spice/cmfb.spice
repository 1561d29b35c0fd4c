* Common-mode feedback of one integrator node
.subckt cmfb outp outn vcm vcmfb vbn vdd vss

* pair on outp
xm1 dump outp tp vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm2 vcmfb vcm tp vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm3 tp vbn vss vss sg13_lv_nmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* pair on outn
xm4 dump outn tn vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm5 vcmfb vcm tn vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm6 tn vbn vss vss sg13_lv_nmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* trimmed-gate diode, 13/21 of a trimmed source
* It is 7% smaller than the bias cell's copy of it, which leaves the outputs 1 to 10 mV above vcm over the
* corners. A unit's G falls as its input's common mode rises, with its pair near its triode edge, so that
* level sets the passband gain, and the filter's gain was set with the nodes there.
* The dump diode gives the outp and outn devices the same drain level as the vcm devices.
xm7 vcmfb vcmfb vdd vdd sg13_lv_pmos w=13u l=0.5u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u
xm8 dump dump vdd vdd sg13_lv_pmos w=13u l=0.5u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u

* wiring, estimate
xcw1 vcmfb vss cparasitic c=10f
xcw2 tp vss cparasitic c=2f
xcw3 tn vss cparasitic c=2f
xcw4 dump vss cparasitic c=2f
.ends cmfb
