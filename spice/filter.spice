* Fifth-order elliptic Gm-C filter: biquad A, buffer, biquad B, first-order section
.include nodes.spice
.subckt filter inp inn outp outn vcm vbn vbp vpc line22 line21 line20 line19 line18 line17 line16 line15 line14 line13
+ line12 line11 line10 line9 line8 line7 line6 line5 line4 line3 line2 line1 line0 vdd vss

* biquad A, node 1: G (vin - v2) on C1 = 1.3650
xua1 inp inn a1p a1n cfa1 vbp vpc vcm vbn vdd vss gm
xua2 a2n a2p a1p a1n cfa1 vbp vpc vcm vbn vdd vss gm
xcma1 a1p a1n vcm cfa1 vbn vdd vss cmfb
xka1 a1p a1n line4 line3 line2 line1 line0 line9 line8 line7 line6 line5 line14 line13 line12 line11 line10 line19 line18 line17 line16 line15 line20 line21 line22 vss cap_array cu={cu_a1} cfix={cfix_a1} r={r_a1}

* biquad A, node 2: G v1 - G v2 on C2 = 1.0974, Cx = 0.1992 from the input
xua3 a1p a1n a2p a2n cfa2 vbp vpc vcm vbn vdd vss gm
xua4 a2n a2p a2p a2n cfa2 vbp vpc vcm vbn vdd vss gm
xcma2 a2p a2n vcm cfa2 vbn vdd vss cmfb
xka2 a2p a2n line4 line3 line2 line1 line0 line9 line8 line7 line6 line5 line14 line13 line12 line11 line10 line19 line18 line17 line16 line15 line20 line21 line22 vss cap_array cu={cu_a2} cfix={cfix_a2} r={r_a2}
xkxa inp inn a2p a2n line4 line3 line2 line1 line0 line9 line8 line7 line6 line5 line14 line13 line12 line11 line10 line19 line18 line17 line16 line15 line20 line21 line22 vdd vss cx_array cu={cu_xa} r={r_xa}

* buffer, so the second Cx does not load node 2 of biquad A
xbuf a2p a2n bup bun vcm cfbu cfbu vbp vbn vdd vss buffer

* biquad B, node 1: G (vin - v2) on C1 = 1.0650, four times the unscaled value
xb1 bup bun b2n b2p b1p b1n b1p b1n vcm vbn vbp vpc line22 line21 line20 line19 line18 line17 line16 line15 line14
+ line13 line12 line11 line10 line9 line8 line7 line6 line5 line4 line3 line2 line1 line0 vdd vss integrator_b1

* biquad B, node 2: 4G v1 - G v2 on C2 = 3.5527, Cx = 0.4202 from the buffer
* b1's array is 17.5% above its prototype value, so that its group A can give up the drawn node's wiring.
* C2 and Cx shrink by the same factor (scripts/node_values.py), and the damping unit's longer degeneration
* gives it 0.851 of a unit's G, so w0, Q and the zero hold in every mode.
xub3 b1p b1n b2p b2n cfb2 vbp vpc vcm vbn vdd vss gm
xub4 b1p b1n b2p b2n cfb2 vbp vpc vcm vbn vdd vss gm
xub5 b1p b1n b2p b2n cfb2 vbp vpc vcm vbn vdd vss gm
xub6 b1p b1n b2p b2n cfb2 vbp vpc vcm vbn vdd vss gm
xub7 b2n b2p b2p b2n cfb2 vbp vpc vcm vbn vdd vss gm rdeg=30.25u
xcmb2 b2p b2n vcm cfb2 vbn vdd vss cmfb
xkb2 b2p b2n line4 line3 line2 line1 line0 line9 line8 line7 line6 line5 line14 line13 line12 line11 line10 line19 line18 line17 line16 line15 line20 line21 line22 vss cap_array cu={cu_b2} cfix={cfix_b2} r={r_b2}
xkxb bup bun b2p b2n line4 line3 line2 line1 line0 line9 line8 line7 line6 line5 line14 line13 line12 line11 line10 line19 line18 line17 line16 line15 line20 line21 line22 vdd vss cx_array cu={cu_xb} r={r_xb}

* first-order section: G (vin - vout) on 1.8934, the 0.2 pF load included
xup1 b2p b2n outp outn cfp1 vbp vpc vcm vbn vdd vss gm
xup2 outn outp outp outn cfp1 vbp vpc vcm vbn vdd vss gm
xcmp1 outp outn vcm cfp1 vbn vdd vss cmfb
xkp1 outp outn line4 line3 line2 line1 line0 line9 line8 line7 line6 line5 line14 line13 line12 line11 line10 line19 line18 line17 line16 line15 line20 line21 line22 vss cap_array cu={cu_p1} cfix={cfix_p1} r={r_p1}

* wiring, estimate
xcw1 vbn vss cparasitic c=100f
xcw2 vcm vss cparasitic c=100f
xcw3 vbp vss cparasitic c=100f
xcw4 vpc vss cparasitic c=100f
.ends filter
