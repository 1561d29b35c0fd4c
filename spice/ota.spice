* Two-stage fully differential OTA of the replica integrator
.subckt ota inp inn outp outn sensep sensen ctr vbn pd pdb vdd vss

* input pair, on the sinks' density so its tail tracks the units' window
xm1 d1n inp tail vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=4.4p as=4.4p pd=22u ps=22u
xm2 d1p inn tail vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=4.4p as=4.4p pd=22u ps=22u
xm3 tail vbn vss vss sg13_lv_nmos w=96u l=0.5u ng=8 ad=21.1p as=21.1p pd=100u ps=100u $ 40 uA

* first-stage loads under output common-mode feedback
* The gates on lg set the common-mode loop's second pole, so the loads and their diode are only 1 um long.
* At 2 um that pole sat near 12 MHz, under the loop's crossover, and left 16 to 27 deg of margin. The mirror's
* ratio error moves the output common mode 0.2 to 0.7 mV further from the centre tap at this length.
xm4 d1n lg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=4.4p as=4.4p pd=22u ps=22u
xm5 d1p lg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=4.4p as=4.4p pd=22u ps=22u

* second stage, 80 uA a side so it can sink the unit's full current through the array
xm6 outp d1n vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 ad=52.8p as=52.8p pd=252u ps=252u
xm7 outn d1p vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 ad=52.8p as=52.8p pd=252u ps=252u
xm8 outp vbn vss vss sg13_lv_nmos w=192u l=0.5u ng=16 ad=42.2p as=42.2p pd=200u ps=200u
xm9 outn vbn vss vss sg13_lv_nmos w=192u l=0.5u ng=16 ad=42.2p as=42.2p pd=200u ps=200u

* Miller compensation, zero on the second stage's gm
* The capacitors are twice what the differential loop needs, because they also set the common-mode crossover.
xcc1 d1n zn cap_cmim w=36.3u l=36.3u
xrz1 zn outp vss rppd w=1u l=3.7u b=0
xcc2 d1p zp cap_cmim w=36.3u l=36.3u
xrz2 zp outn vss rppd w=1u l=3.7u b=0

* output common mode, sensed on rppd
* The sense inputs are ports of their own, joined to the outputs one level up, so a bench can open the
* loops at the outputs without a copy of this cell.
* The sense resistors load the second stage, so they are 200 kohm, four times its own output resistance.
* The capacitors across them keep the sense node's pole off the common-mode loop's crossover.
xrs1 sensep cm vss rppd w=0.5u l=389u b=0
xrs2 sensen cm vss rppd w=0.5u l=389u b=0
xcs1 sensep cm cap_cmim w=11.5u l=11.5u
xcs2 sensen cm cap_cmim w=11.5u l=11.5u

* common-mode amplifier against the centre tap
* The diode sits on the sensing side, so a high output raises the load current and pulls the first
* stage up, which turns the second stage down.
xm10 lg cm tc vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.2p as=2.2p pd=11u ps=11u
xm11 dump ctr tc vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.2p as=2.2p pd=11u ps=11u
xm12 tc vbn vss vss sg13_lv_nmos w=48u l=0.5u ng=4 ad=10.6p as=10.6p pd=50u ps=50u $ 20 uA
xm13 lg lg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.2p as=2.2p pd=11u ps=11u $ half a load
xm14 dump dump vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.2p as=2.2p pd=11u ps=11u

* power-down
* Everything is parked high. Released from a low park, the OTA in reset sat at the low rail for good:
* its pair and loads were off and nothing pulled the first stage down. From the high side the pair
* conducts and the common-mode loop pulls the outputs down to the centre tap.
* The common-mode pair's tail is parked high too. Its sense side sits at vdd through the sense resistors,
* and over a tail held low it would conduct from lg and draw 0.2 mA in power-down.
xm15 lg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u
xm16 dump pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u
xm17 d1n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xm18 d1p pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xm19 outp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u
xm20 outn pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u
xm21 tail pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xm22 tc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u

* wiring, estimate
xcw1 d1n vss cparasitic c=10f
xcw2 d1p vss cparasitic c=10f
xcw3 outp vss cparasitic c=20f
xcw4 outn vss cparasitic c=20f
xcw5 tail vss cparasitic c=5f
xcw6 cm vss cparasitic c=5f
xcw7 lg vss cparasitic c=5f
.ends ota
