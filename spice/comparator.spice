* StrongARM comparator with two input pairs, swap routing and a set-reset latch on dec
.subckt comparator strobe pd swap vp vn rp rn dec vdd vss

* clock, evaluation while strobe is high and pd is low
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgatep1 clkb strobe vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ about 5 fF on strobe
xgatep2 clkb pdb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xgaten1 clkb strobe gate vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xgaten2 gate pdb vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xclkp clk clkb vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xclkn clk clkb vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* tail bias, on whenever pd is low
xbiasp tailbias pd vdd vdd sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 3 uA
xbiasna tailbias tailbias vss vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbiasnb tailbias tailbias vss vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* tails
* Both tails stay on through the precharge, so the pair sources do not swing at the strobe edge and kick the
* held replica outputs. Pair A gets 7 units against 8 because its tail sits 0.35 V higher and the units' drain
* conductance gives it that much more current.
xtaila1 sourcea tailbias foota vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtaila2 sourcea tailbias foota vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtaila3 sourcea tailbias foota vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtaila4 sourcea tailbias foota vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtaila5 sourcea tailbias foota vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtaila6 sourcea tailbias foota vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtaila7 sourcea tailbias foota vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xfoota foota pdb vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ short channel, cuts the tails' leakage in power-down
xtailb1 sourceb tailbias footb vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtailb2 sourceb tailbias footb vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtailb3 sourceb tailbias footb vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtailb4 sourceb tailbias footb vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtailb5 sourceb tailbias footb vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtailb6 sourceb tailbias footb vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtailb7 sourceb tailbias footb vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtailb8 sourceb tailbias footb vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xfootb footb pdb vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* input routing
* Swap high gives the high pair (rp, vn) and the low pair (rn, vp). Each pair then keeps its common mode
* while its offset changes sign against the reversed replica, so the mean of the two searches cancels it.
xswapn swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.11p as=0.11p pd=1u ps=1u
xswapp swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.22p as=0.22p pd=1.5u ps=1.5u
xsal1n vp swapb gal vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xsal1p vp swap gal vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xsal2n rp swap gal vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xsal2p rp swapb gal vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xsar1n rp swapb gar vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xsar1p rp swap gar vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xsar2n vn swap gar vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xsar2p vn swapb gar vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xsbr1n vn swapb gbr vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xsbr1p vn swap gbr vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xsbr2n rn swap gbr vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xsbr2p rn swapb gbr vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xsbl1n rn swapb gbl vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xsbl1p rn swap gbl vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u
xsbl2n vp swap gbl vss sg13_lv_nmos w=2u l=0.13u ad=0.44p as=0.44p pd=2.5u ps=2.5u
xsbl2p vp swapb gbl vdd sg13_lv_pmos w=4u l=0.13u ad=0.88p as=0.88p pd=4.5u ps=4.5u

* input pairs, high pair on tail A and low pair on tail B, drains crossed
xinvp integl gal sourcea vss sg13_lv_nmos w=24u l=2u ad=8.16p as=8.16p pd=48.68u ps=48.68u $ 48 um2 for offset, long for low Vth
xinrp integr gar sourcea vss sg13_lv_nmos w=24u l=2u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xinvn integr gbr sourceb vss sg13_lv_nmos w=24u l=2u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xinrn integl gbl sourceb vss sg13_lv_nmos w=24u l=2u ad=8.16p as=8.16p pd=48.68u ps=48.68u

* latch
xlatnl latchl latchr integl vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 um2 a device, matching behind the pairs' gain
xlatnr latchr latchl integr vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlatpl latchl latchr vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlatpr latchr latchl vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* precharge
xrstl latchl clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrstr latchr clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrstil integl clk vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ carries the tail current, wide to keep integl near vdd
xrstir integr clk vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* latch buffers
* The inverters give both latch nodes the same load whatever the stored state. Driving the set-reset gates
* directly let the last decision bias the next one by a few millivolts.
xbufpl setin latchl vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbufnl setin latchl vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbufpr resetin latchr vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbufnr resetin latchr vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* set-reset latch, NOR
xsetp1 setmid setin vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsetp2 qb q setmid vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsetn1 qb setin vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsetn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xresp1 resmid resetin vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xresp2 q qb resmid vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xresn1 q resetin vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xresn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output, with a matching load on q
xdecp dec qb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdecn dec qb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xloadp qload q vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xloadn qload q vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* estimated wire loads
xcw_strobe strobe vss cparasitic c=3f
xcw_pd pd vss cparasitic c=2f
xcw_pdb pdb vss cparasitic c=2f
xcw_clkb clkb vss cparasitic c=2f
xcw_gate gate vss cparasitic c=1f
xcw_clk clk vss cparasitic c=8f
xcw_tailbias tailbias vss cparasitic c=4f
xcw_foota foota vss cparasitic c=2f
xcw_footb footb vss cparasitic c=2f
xcw_sourcea sourcea vss cparasitic c=3f
xcw_sourceb sourceb vss cparasitic c=3f
xcw_vp vp vss cparasitic c=3f
xcw_vn vn vss cparasitic c=3f
xcw_rp rp vss cparasitic c=3f
xcw_rn rn vss cparasitic c=3f
xcw_gal gal vss cparasitic c=2f
xcw_gar gar vss cparasitic c=2f
xcw_gbl gbl vss cparasitic c=2f
xcw_gbr gbr vss cparasitic c=2f
xcw_swapb swapb vss cparasitic c=2f
xcw_integl integl vss cparasitic c=3f
xcw_integr integr vss cparasitic c=3f
xcw_latchl latchl vss cparasitic c=3f
xcw_latchr latchr vss cparasitic c=3f
xcw_setin setin vss cparasitic c=1f
xcw_resetin resetin vss cparasitic c=1f
xcw_setmid setmid vss cparasitic c=1f
xcw_resmid resmid vss cparasitic c=1f
xcw_q q vss cparasitic c=2f
xcw_qb qb vss cparasitic c=2f
xcw_qload qload vss cparasitic c=1f
xcw_dec dec vss cparasitic c=3f
.ends
