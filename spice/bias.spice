* ottgmc bias: constant-gm reference, vcm generator, start-up and bias_ok
.subckt bias en vbn vcm bias_ok vdd vss

* enable inverter
xinvp disable en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn disable en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* constant-gm core, 10 uA a branch
xref m1drain ngate vss vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sink unit, W=3u L=1u at 10 uA
xrefcas ngate vcm m1drain vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input copy, holds Vds at the sinks' level
xdega m2drain ngate rtop vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ K = 4 units
xdegb m2drain ngate rtop vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdegc m2drain ngate rtop vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdegd m2drain ngate rtop vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdegcas pgate vcm m2drain vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ keeps pgate, hence vdd, off the K pair's drains
xra rtop r1 vss rppd w=1u l=7.5u b=0 $ unit segment, 4 units set 10 uA at typical
xrb r1 r2 vss rppd w=1u l=7.5u b=0
xrc r2 r3 vss rppd w=1u l=7.5u b=0
xrd r3 vss vss rppd w=1u l=7.5u b=0
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ PMOS unit, long for output resistance
xpref ngate pgate vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* vbn, a sink unit at the sinks' drain voltage
xpvbn vbn pgate vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xvbncas vbn vcm m6drain vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xvbn m6drain vbn vss vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ one sink unit, 10 uA

* vcm, the input device on the sinks' drain level
xpvcm vcm pgate vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xvcm vcm vcm stack vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1/4 copy of the gm input device at 1/4 current
xrva stack s1 vss rppd w=1u l=7.5u b=0 $ 12 units, 0.24 V at typical, as the unit sinks' drains
xrvb s1 s2 vss rppd w=1u l=7.5u b=0
xrvc s2 s3 vss rppd w=1u l=7.5u b=0
xrvd s3 s4 vss rppd w=1u l=7.5u b=0
xrve s4 s5 vss rppd w=1u l=7.5u b=0
xrvf s5 s6 vss rppd w=1u l=7.5u b=0
xrvg s6 s7 vss rppd w=1u l=7.5u b=0
xrvh s7 s8 vss rppd w=1u l=7.5u b=0
xrvi s8 s9 vss rppd w=1u l=7.5u b=0
xrvj s9 s10 vss rppd w=1u l=7.5u b=0
xrvk s10 s11 vss rppd w=1u l=7.5u b=0
xrvl s11 vss vss rppd w=1u l=7.5u b=0
xcvcm vcm vss cap_cmim w=26u l=26u $ 1 pF, keeps clock coupling off the 30 kohm node

* level detector on vbn
* A copy of the core at half current with a larger resistor, so its own balance sits below the core's current.
xplevel level level vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpsense sense level vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlevelcas level vcm m10drain vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlevel m10drain vbn vss vss sg13_lv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ L=2u for matching
xsensecas sense vcm m11drain vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsensea m11drain vbn dtop vss sg13_lv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xsenseb m11drain vbn dtop vss sg13_lv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xsensec m11drain vbn dtop vss sg13_lv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xsensed m11drain vbn dtop vss sg13_lv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xrda dtop d1 vss rppd w=1u l=7.5u b=0 $ 9 units put the trip near 60% of nominal
xrdb d1 d2 vss rppd w=1u l=7.5u b=0
xrdc d2 d3 vss rppd w=1u l=7.5u b=0
xrdd d3 d4 vss rppd w=1u l=7.5u b=0
xrde d4 d5 vss rppd w=1u l=7.5u b=0
xrdf d5 d6 vss rppd w=1u l=7.5u b=0
xrdg d6 d7 vss rppd w=1u l=7.5u b=0
xrdh d7 d8 vss rppd w=1u l=7.5u b=0
xrdi d8 vss vss rppd w=1u l=7.5u b=0

* start-up
* The kick pulls pgate to vss, not into ngate, because ngate can sit high while vcm and the cascodes are still off.
xkickup kick disable vdd vdd sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ about 0.4 uA
xkickdown kick vcm vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ releases once vcm is up
xkick pgate kick vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak, so vbn does not overshoot

* power-down
xoffp pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffn ngate disable vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffvbn vbn disable vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffvcm vcm disable vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffkick kick disable vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffsense sense disable vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bias_ok driver
xokinvp okb sense vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xokinvn okb sense vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xokbufp bias_ok okb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xokbufn bias_ok okb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* estimated wire loads
xcw_en en vss cparasitic c=2f
xcw_disable disable vss cparasitic c=3f
xcw_ngate ngate vss cparasitic c=3f
xcw_pgate pgate vss cparasitic c=5f
xcw_m1drain m1drain vss cparasitic c=1f
xcw_m2drain m2drain vss cparasitic c=2f
xcw_rtop rtop vss cparasitic c=2f
xcw_r1 r1 vss cparasitic c=1f
xcw_r2 r2 vss cparasitic c=1f
xcw_r3 r3 vss cparasitic c=1f
xcw_vbn vbn vss cparasitic c=5f
xcw_m6drain m6drain vss cparasitic c=1f
xcw_vcm vcm vss cparasitic c=5f
xcw_stack stack vss cparasitic c=2f
xcw_s1 s1 vss cparasitic c=1f
xcw_s2 s2 vss cparasitic c=1f
xcw_s3 s3 vss cparasitic c=1f
xcw_s4 s4 vss cparasitic c=1f
xcw_s5 s5 vss cparasitic c=1f
xcw_s6 s6 vss cparasitic c=1f
xcw_s7 s7 vss cparasitic c=1f
xcw_s8 s8 vss cparasitic c=1f
xcw_s9 s9 vss cparasitic c=1f
xcw_s10 s10 vss cparasitic c=1f
xcw_s11 s11 vss cparasitic c=1f
xcw_level level vss cparasitic c=2f
xcw_m10drain m10drain vss cparasitic c=1f
xcw_sense sense vss cparasitic c=2f
xcw_m11drain m11drain vss cparasitic c=2f
xcw_dtop dtop vss cparasitic c=2f
xcw_d1 d1 vss cparasitic c=1f
xcw_d2 d2 vss cparasitic c=1f
xcw_d3 d3 vss cparasitic c=1f
xcw_d4 d4 vss cparasitic c=1f
xcw_d5 d5 vss cparasitic c=1f
xcw_d6 d6 vss cparasitic c=1f
xcw_d7 d7 vss cparasitic c=1f
xcw_d8 d8 vss cparasitic c=1f
xcw_kick kick vss cparasitic c=1f
xcw_okb okb vss cparasitic c=1f
xcw_bias_ok bias_ok vss cparasitic c=3f
.ends
