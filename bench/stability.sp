* ottgmc common-mode loop gains
* Each node is rebuilt from its own cells with the loop opened at the feedback pair's inputs: a large
* inductor keeps the DC path and a large capacitor injects the test signal. The node keeps its array,
* its units, the units it drives and, for node 2 of each biquad, its coupling array.

.param vdd=1.2
vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vinj inj 0 dc 0 ac 1
xbias vdd vbn vcm bias_ok vdd 0 bias
.nodeset v(vbn)=0.38 v(vcm)=0.68

* one integrator node: units feeding it, loads it drives, its array and its feedback
.subckt node1 inj g vbn vcm vdd hi lo vss cu=1p cfix=0 r=0.005
xu1 vcm vcm xp xn cf bp vbn vcm vdd vss gm
xu2 vcm vcm xp xn cf bp vbn vcm vdd vss gm
xl1 xp xn lp ln cfl bpl vbn vcm vdd vss gm
xcl lp ln vcm cfl bpl vbn vdd vss cmfb
xk xp xn hi lo lo lo lo g lo lo lo lo g lo lo lo lo g lo lo lo lo g g g vss cap_array cu={cu} cfix={cfix} r={r}
xc sp sn vcm cf bp vbn vdd vss cmfb
lp xp sp 1t
ln xn sn 1t
cp inj sp 1t
cn inj sn 1t
.ends node1

* node 2 of biquad A: two units, three loads and the coupling array
.subckt node2a inj g vbn vcm vdd hi lo vss cu=1p cfix=0 r=0.005 cx=0.2p
xu1 vcm vcm xp xn cf bp vbn vcm vdd vss gm
xu2 vcm vcm xp xn cf bp vbn vcm vdd vss gm
xl1 xp xn lp ln cfl bpl vbn vcm vdd vss gm
xl2 xp xn lp ln cfl bpl vbn vcm vdd vss gm
xcl lp ln vcm cfl bpl vbn vdd vss cmfb
xb xp xn bp2 bn2 cfb bpb vbn vdd vss buffer
xcb bp2 bn2 vcm cfb bpb vbn vdd vss cmfb
xk xp xn hi lo lo lo lo g lo lo lo lo g lo lo lo lo g lo lo lo lo g g g vss cap_array cu={cu} cfix={cfix} r={r}
xx vcm vcm xp xn hi lo lo lo lo g lo lo lo lo g lo lo lo lo g lo lo lo lo g g g vdd vss cx_array cu={cx}
xc sp sn vcm cf bp vbn vdd vss cmfb
lp xp sp 1t
ln xn sn 1t
cp inj sp 1t
cn inj sn 1t
.ends node2a

* node 1 of biquad B: two units and the four units of node 2 as loads
.subckt node1b inj g vbn vcm vdd hi lo vss cu=1p cfix=0 r=0.005
xu1 vcm vcm xp xn cf bp vbn vcm vdd vss gm
xu2 vcm vcm xp xn cf bp vbn vcm vdd vss gm
xl1 xp xn lp ln cfl bpl vbn vcm vdd vss gm
xl2 xp xn lp ln cfl bpl vbn vcm vdd vss gm
xl3 xp xn lp ln cfl bpl vbn vcm vdd vss gm
xl4 xp xn lp ln cfl bpl vbn vcm vdd vss gm
xcl lp ln vcm cfl bpl vbn vdd vss cmfb
xk xp xn hi lo lo lo lo g lo lo lo lo g lo lo lo lo g lo lo lo lo g g g vss cap_array cu={cu} cfix={cfix} r={r}
xc sp sn vcm cf bp vbn vdd vss cmfb
lp xp sp 1t
ln xn sn 1t
cp inj sp 1t
cn inj sn 1t
.ends node1b

* node 2 of biquad B: five units, three loads and the coupling array
.subckt node2b inj g vbn vcm vdd hi lo vss cu=1p cfix=0 r=0.005 cx=0.5p
xu1 vcm vcm xp xn cf bp vbn vcm vdd vss gm
xu2 vcm vcm xp xn cf bp vbn vcm vdd vss gm
xu3 vcm vcm xp xn cf bp vbn vcm vdd vss gm
xu4 vcm vcm xp xn cf bp vbn vcm vdd vss gm
xu5 vcm vcm xp xn cf bp vbn vcm vdd vss gm
xl1 xp xn lp ln cfl bpl vbn vcm vdd vss gm
xl2 xp xn lp ln cfl bpl vbn vcm vdd vss gm
xl3 xp xn lp ln cfl bpl vbn vcm vdd vss gm
xcl lp ln vcm cfl bpl vbn vdd vss cmfb
xk xp xn hi lo lo lo lo g lo lo lo lo g lo lo lo lo g lo lo lo lo g g g vss cap_array cu={cu} cfix={cfix} r={r}
xx vcm vcm xp xn hi lo lo lo lo g lo lo lo lo g lo lo lo lo g lo lo lo lo g g g vdd vss cx_array cu={cx}
xc sp sn vcm cf bp vbn vdd vss cmfb
lp xp sp 1t
ln xn sn 1t
cp inj sp 1t
cn inj sn 1t
.ends node2b

* the five nodes in the 20 MHz mode (g low) and in the 2.5 MHz mode (g high)
xa1f inj lo vbn vcm vdd hi lo 0 node1 cu=1.6141p cfix=0.442p
xa2f inj lo vbn vcm vdd hi lo 0 node2a cu=1.3740p cfix=0.699p r=0.0119 cx=0.2494p
xb1f inj lo vbn vcm vdd hi lo 0 node1b cu=1.2959p cfix=0.480p
xb2f inj lo vbn vcm vdd hi lo 0 node2b cu=4.3229p cfix=1.536p r=0.0095 cx=0.5113p
xp1f inj lo vbn vcm vdd hi lo 0 node1 cu=2.3039p cfix=0.657p
xa1s inj hi vbn vcm vdd hi lo 0 node1 cu=1.6141p cfix=0.442p
xa2s inj hi vbn vcm vdd hi lo 0 node2a cu=1.3740p cfix=0.699p r=0.0119 cx=0.2494p
xb1s inj hi vbn vcm vdd hi lo 0 node1b cu=1.2959p cfix=0.480p
xb2s inj hi vbn vcm vdd hi lo 0 node2b cu=4.3229p cfix=1.536p r=0.0095 cx=0.5113p
xp1s inj hi vbn vcm vdd hi lo 0 node1 cu=2.3039p cfix=0.657p

* buffer, loaded by both coupling arrays' worth of the 20 MHz mode and one unit
xbu vcm vcm bop bon bcf bbp vbn vdd 0 buffer
xbul bop bon blp bln bcfl bbpl vbn vcm vdd 0 gm
xbulc blp bln vcm bcfl bbpl vbn vdd 0 cmfb
xbux bop bon vcm vcm hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd 0 cx_array cu=0.5113p
xbuc bsp bsn vcm bcf bbp vbn vdd 0 cmfb
lbup bop bsp 1t
lbun bon bsn 1t
cbup inj bsp 1t
cbun inj bsn 1t

* replica with its 2.5 MHz array, held in reset as during the wait
xrep refp refn hi lo lo rop ron ctr vbr rcf rbp vbn vcm vdd 0 replica
erp refp 0 vcm 0 1
ern refn 0 vcm 0 1
xrepk rop ron hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi hi hi 0 cap_array cu=1.0691p cfix=0.34p
xrepc rsp rsn ctr rcf rbp vbr vdd 0 cmfb
lrp rop rsp 1t
lrn ron rsn 1t
crp inj rsp 1t
crn inj rsn 1t

.control
ac dec 40 1k 1g
let t_a1_20m = -v(xa1f.xp)/v(xa1f.sp)
let t_a2_20m = -v(xa2f.xp)/v(xa2f.sp)
let t_b1_20m = -v(xb1f.xp)/v(xb1f.sp)
let t_b2_20m = -v(xb2f.xp)/v(xb2f.sp)
let t_p1_20m = -v(xp1f.xp)/v(xp1f.sp)
let t_a1_2m5 = -v(xa1s.xp)/v(xa1s.sp)
let t_a2_2m5 = -v(xa2s.xp)/v(xa2s.sp)
let t_b1_2m5 = -v(xb1s.xp)/v(xb1s.sp)
let t_b2_2m5 = -v(xb2s.xp)/v(xb2s.sp)
let t_p1_2m5 = -v(xp1s.xp)/v(xp1s.sp)
let t_buffer = -v(bop)/v(bsp)
let t_replica = -v(rop)/v(rsp)
let pm_deg = 360
foreach loop a1_20m a2_20m b1_20m b2_20m p1_20m a1_2m5 a2_2m5 b1_2m5 b2_2m5 p1_2m5 buffer replica
  let gain = db(t_$loop)
  let phase = 180 + 180/pi*cph(t_$loop)
  meas ac ugf_$loop when gain=0 fall=1
  meas ac pm_$loop find phase when gain=0 fall=1
  if pm_$loop < pm_deg
    let pm_deg = pm_$loop
  end
end
print pm_deg

.endc
