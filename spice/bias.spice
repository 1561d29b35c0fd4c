* ottgmc bias: constant-gm reference, vcm generator, start-up and bias_ok
.subckt bias en vbn vbp vpc vcm bias_ok vdd vss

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

* vbn, a quarter sink
* No cascode here, because vbn sits below the sinks' drain level. The trimmed share does not depend on this
* branch, since vbp is set against sink copies that are cascoded.
xpvbn vbn pgate vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xvbn vbn vbn vss vss sg13_lv_nmos w=27u l=0.5u ng=2 ad=5.13p as=9.18p pd=27.76u ps=55.36u $ wider than a quarter sink, for its lower Vds

* vpc, cascode diode over a triode device at an eighth of the sink current
* The triode device sets how far the sources sit above their saturation edge, which is V_P's main term.
xpcsink m7drain vbn vss vss sg13_lv_nmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xpccas vpc vcm m7drain vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpcdiode vpc vpc pcsrc vdd sg13_lv_pmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xpctriode pcsrc vpc vdd vdd sg13_lv_pmos w=7u l=1u ad=2.38p as=2.38p pd=14.68u ps=14.68u

* balanced CMFB gate, a copy of one CMFB tail into its diode
xtrsink m9drain vbn vss vss sg13_lv_nmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xtrcas vtr vcm m9drain vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ CMFB pair copy
xtrdiode vtr vtr vdd vdd sg13_lv_pmos w=14u l=0.5u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u

* vbp, a quarter unit half: the fixed-source copy takes what a quarter sink leaves after a trimmed copy
* With the trimmed copy on the CMFB's balanced gate, the CMFB holds the outputs at vcm with little
* imbalance at every corner, so its modest gain leaves only a few millivolts of common-mode error.
xbpsink m8drain vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u
xbpcas vbp vcm m8drain vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input copy
xbpcasp vbp vpc bpsrc vdd sg13_lv_pmos w=80u l=0.5u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u
xbpsource bpsrc vbp vdd vdd sg13_lv_pmos w=42u l=1u ng=4 ad=7.98p as=11.13p pd=43.52u ps=65.12u
xbptrim bpsrc vtr vdd vdd sg13_lv_pmos w=7u l=0.5u ad=2.38p as=2.38p pd=14.68u ps=14.68u

* vcm, midpoint of the two window edges
* The NMOS edge is an input copy on a sink copy held a little into triode. The PMOS edge is taken at the
* vpc triode device's drain, the sources' drain level, and the cascode's own saturation voltage roughly
* cancels the sink's in the average.
xpvn vnr pgate vdd vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xvninput vnr vnr vnsrc vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xvnsink vnsrc vbn vss vss sg13_lv_nmos w=48u l=0.5u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
xrvca pcsrc c1 vss rppd w=0.5u l=32u b=0
xrvcb c1 c2 vss rppd w=0.5u l=32u b=0
xrvcc c2 c3 vss rppd w=0.5u l=32u b=0
xrvcd c3 c4 vss rppd w=0.5u l=32u b=0
xrvce c4 c5 vss rppd w=0.5u l=32u b=0
xrvcf c5 c6 vss rppd w=0.5u l=32u b=0
xrvcg c6 vcm vss rppd w=0.5u l=32u b=0 $ tap at 5/12 from the NMOS edge, centres the hot 1.08 V window
xrvch vcm c7 vss rppd w=0.5u l=32u b=0
xrvci c7 c8 vss rppd w=0.5u l=32u b=0
xrvcj c8 c9 vss rppd w=0.5u l=32u b=0
xrvck c9 c10 vss rppd w=0.5u l=32u b=0
xrvcl c10 vnr vss rppd w=0.5u l=32u b=0

xcvcm vcm vss cap_cmim w=26u l=26u $ 1 pF, keeps clock coupling off the divider

* level detector on vbn
* A copy of the core at half current with a larger resistor, so its own balance sits below the core's current.
xplevel level level vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpsense sense level vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlevelcas level vcm m10drain vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlevel m10drain vbn vss vss sg13_lv_nmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ half a quarter sink
* A weak leak holds sense low while vcm and the detector's cascodes are still off. It is four long
* devices in series, because a single 0.5u/60u device drew 2 uA at fast_cold (40% of the level current)
* and kept bias_ok low after enable at both cold corners.
xsenseleaka sense en leak1 vss sg13_lv_nmos w=0.5u l=60u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsenseleakb leak1 en leak2 vss sg13_lv_nmos w=0.5u l=60u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsenseleakc leak2 en leak3 vss sg13_lv_nmos w=0.5u l=60u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsenseleakd leak3 en vss vss sg13_lv_nmos w=0.5u l=60u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsensecas sense vcm m11drain vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsensea m11drain vbn dtop vss sg13_lv_nmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xsenseb m11drain vbn dtop vss sg13_lv_nmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xsensec m11drain vbn dtop vss sg13_lv_nmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xsensed m11drain vbn dtop vss sg13_lv_nmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u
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
* It releases on vbn, not on vcm, because the divider can lift vcm before the core conducts.
xkickup kick disable vdd vdd sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ about 0.4 uA
xkickdown kick vbn vss vss sg13_lv_nmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ releases once vbn is up
xkick pgate kick vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak, so vbn does not overshoot

* start-up pull-downs on the source gates
* The gates of every unit load vpc and vbp with about 30 pF, which their own branches would take
* about 3 us to slew down from vdd. The kick pulls them low instead, and each diode recovers fast.
xkickvpc vpc kick vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xkickvbp vbp kick vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* power-down
xoffp pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffn ngate disable vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffvbn vbn disable vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffvbp vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffvtr vtr en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffvpc vpc en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffvcm vcm disable vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffkick kick disable vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffsense sense disable vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* hysteresis
* Once bias_ok is high, a second copy of the detector's mirror doubles the pull-up on sense. Without it
* sense sat within 0.5 V of the inverter's threshold while vcm settled, and bias_ok toggled with clock
* coupling and with the replica's power-up, resetting the logic each time.
xhystswitch hyst okb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhyst sense level hyst vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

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
xcw_vcm vcm vss cparasitic c=5f
xcw_vbp vbp vss cparasitic c=5f
xcw_vpc vpc vss cparasitic c=5f
xcw_pcsrc pcsrc vss cparasitic c=2f
xcw_bpsrc bpsrc vss cparasitic c=2f
xcw_vnr vnr vss cparasitic c=2f
xcw_vnsrc vnsrc vss cparasitic c=1f
xcw_m7drain m7drain vss cparasitic c=1f
xcw_m8drain m8drain vss cparasitic c=1f
xcw_m9drain m9drain vss cparasitic c=1f
xcw_vtr vtr vss cparasitic c=2f
xcw_level level vss cparasitic c=2f
xcw_m10drain m10drain vss cparasitic c=1f
xcw_sense sense vss cparasitic c=2f
xcw_leak1 leak1 vss cparasitic c=1f
xcw_leak2 leak2 vss cparasitic c=1f
xcw_leak3 leak3 vss cparasitic c=1f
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
xcw_hyst hyst vss cparasitic c=1f
xcw_bias_ok bias_ok vss cparasitic c=3f
.ends
