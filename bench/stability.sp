* ottgmc common-mode loop gains
* Each node is rebuilt from its own cells with the loop opened at the feedback pair's inputs: a large
* inductor keeps the DC path and a large capacitor injects the test signal. The node keeps its array,
* its units, the units it drives and, for node 2 of each biquad, its coupling array. The buffer's loop
* is opened between its CMFB output and the trimmed gates.

.param vdd=1.2
vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
xbias vdd vbn vbp vpc vcm bias_ok vdd 0 bias
.nodeset v(vbn)=0.23 v(vbp)=0.8 v(vpc)=0.68 v(vcm)=0.75

* one integrator node: units feeding it, loads it drives, its array and its feedback
.subckt node1 inj g vbn vbp vpc vcm vdd hi lo vss cu=1p cfix=0 r=0.005
xu1 vcm vcm xp xn cf vbp vpc vcm vbn vdd vss gm
xu2 vcm vcm xp xn cf vbp vpc vcm vbn vdd vss gm
xl1 xp xn lp ln cfl vbp vpc vcm vbn vdd vss gm
xcl lp ln vcm cfl vbn vdd vss cmfb
xk xp xn hi lo lo lo lo g lo lo lo lo g lo lo lo lo g lo lo lo lo g g g vss cap_array cu={cu} cfix={cfix} r={r}
xc sp sn vcm cf vbn vdd vss cmfb
lp xp sp 1t
ln xn sn 1t
cp inj sp 1t
cn inj sn 1t
.ends node1

* node 2 of biquad A: two units, three loads and the coupling array
.subckt node2a inj g vbn vbp vpc vcm vdd hi lo vss cu=1p cfix=0 r=0.005 cx=0.2p
xu1 vcm vcm xp xn cf vbp vpc vcm vbn vdd vss gm
xu2 vcm vcm xp xn cf vbp vpc vcm vbn vdd vss gm
xl1 xp xn lp ln cfl vbp vpc vcm vbn vdd vss gm
xl2 xp xn lp ln cfl vbp vpc vcm vbn vdd vss gm
xcl lp ln vcm cfl vbn vdd vss cmfb
xb xp xn bp2 bn2 vcm cfb cfb vbp vbn vdd vss buffer
xk xp xn hi lo lo lo lo g lo lo lo lo g lo lo lo lo g lo lo lo lo g g g vss cap_array cu={cu} cfix={cfix} r={r}
xx vcm vcm xp xn hi lo lo lo lo g lo lo lo lo g lo lo lo lo g lo lo lo lo g g g vdd vss cx_array cu={cx}
xc sp sn vcm cf vbn vdd vss cmfb
lp xp sp 1t
ln xn sn 1t
cp inj sp 1t
cn inj sn 1t
.ends node2a

* node 1 of biquad B: two units and the four units of node 2 as loads
.subckt node1b inj g vbn vbp vpc vcm vdd hi lo vss cu=1p cfix=0 r=0.005
xu1 vcm vcm xp xn cf vbp vpc vcm vbn vdd vss gm
xu2 vcm vcm xp xn cf vbp vpc vcm vbn vdd vss gm
xl1 xp xn lp ln cfl vbp vpc vcm vbn vdd vss gm
xl2 xp xn lp ln cfl vbp vpc vcm vbn vdd vss gm
xl3 xp xn lp ln cfl vbp vpc vcm vbn vdd vss gm
xl4 xp xn lp ln cfl vbp vpc vcm vbn vdd vss gm
xcl lp ln vcm cfl vbn vdd vss cmfb
xk xp xn hi lo lo lo lo g lo lo lo lo g lo lo lo lo g lo lo lo lo g g g vss cap_array cu={cu} cfix={cfix} r={r}
xc sp sn vcm cf vbn vdd vss cmfb
lp xp sp 1t
ln xn sn 1t
cp inj sp 1t
cn inj sn 1t
.ends node1b

* node 2 of biquad B: five units, three loads and the coupling array
.subckt node2b inj g vbn vbp vpc vcm vdd hi lo vss cu=1p cfix=0 r=0.005 cx=0.5p
xu1 vcm vcm xp xn cf vbp vpc vcm vbn vdd vss gm
xu2 vcm vcm xp xn cf vbp vpc vcm vbn vdd vss gm
xu3 vcm vcm xp xn cf vbp vpc vcm vbn vdd vss gm
xu4 vcm vcm xp xn cf vbp vpc vcm vbn vdd vss gm
xu5 vcm vcm xp xn cf vbp vpc vcm vbn vdd vss gm
xl1 xp xn lp ln cfl vbp vpc vcm vbn vdd vss gm
xl2 xp xn lp ln cfl vbp vpc vcm vbn vdd vss gm
xl3 xp xn lp ln cfl vbp vpc vcm vbn vdd vss gm
xcl lp ln vcm cfl vbn vdd vss cmfb
xk xp xn hi lo lo lo lo g lo lo lo lo g lo lo lo lo g lo lo lo lo g g g vss cap_array cu={cu} cfix={cfix} r={r}
xx vcm vcm xp xn hi lo lo lo lo g lo lo lo lo g lo lo lo lo g lo lo lo lo g g g vdd vss cx_array cu={cx}
xc sp sn vcm cf vbn vdd vss cmfb
lp xp sp 1t
ln xn sn 1t
cp inj sp 1t
cn inj sn 1t
.ends node2b

* the five nodes in the 20 MHz mode (g low) and in the 2.5 MHz mode (g high)
* Each loop has its own injection, and only one is driven at a time, because the loops share the
* bias lines and would otherwise disturb each other.
vi_a1_20m i_a1_20m 0 dc 0 ac 0
vi_a2_20m i_a2_20m 0 dc 0 ac 0
vi_b1_20m i_b1_20m 0 dc 0 ac 0
vi_b2_20m i_b2_20m 0 dc 0 ac 0
vi_p1_20m i_p1_20m 0 dc 0 ac 0
vi_a1_2m5 i_a1_2m5 0 dc 0 ac 0
vi_a2_2m5 i_a2_2m5 0 dc 0 ac 0
vi_b1_2m5 i_b1_2m5 0 dc 0 ac 0
vi_b2_2m5 i_b2_2m5 0 dc 0 ac 0
vi_p1_2m5 i_p1_2m5 0 dc 0 ac 0
xa1_20m i_a1_20m lo vbn vbp vpc vcm vdd hi lo 0 node1 cu=1.6141p cfix=0.442p
xa2_20m i_a2_20m lo vbn vbp vpc vcm vdd hi lo 0 node2a cu=1.3740p cfix=0.699p r=0.0119 cx=0.2494p
xb1_20m i_b1_20m lo vbn vbp vpc vcm vdd hi lo 0 node1b cu=1.2959p cfix=0.480p
xb2_20m i_b2_20m lo vbn vbp vpc vcm vdd hi lo 0 node2b cu=4.3229p cfix=1.536p r=0.0095 cx=0.5113p
xp1_20m i_p1_20m lo vbn vbp vpc vcm vdd hi lo 0 node1 cu=2.3039p cfix=0.657p
xa1_2m5 i_a1_2m5 hi vbn vbp vpc vcm vdd hi lo 0 node1 cu=1.6141p cfix=0.442p
xa2_2m5 i_a2_2m5 hi vbn vbp vpc vcm vdd hi lo 0 node2a cu=1.3740p cfix=0.699p r=0.0119 cx=0.2494p
xb1_2m5 i_b1_2m5 hi vbn vbp vpc vcm vdd hi lo 0 node1b cu=1.2959p cfix=0.480p
xb2_2m5 i_b2_2m5 hi vbn vbp vpc vcm vdd hi lo 0 node2b cu=4.3229p cfix=1.536p r=0.0095 cx=0.5113p
xp1_2m5 i_p1_2m5 hi vbn vbp vpc vcm vdd hi lo 0 node1 cu=2.3039p cfix=0.657p

* buffer, loaded by both coupling arrays' worth of the 20 MHz mode and two units
.subckt bufferloop inj vbn vbp vpc vcm vdd hi lo vss
xbu vcm vcm bop bon vcm xp sp vbp vbn vdd vss buffer
xl1 bop bon lp ln cfl vbp vpc vcm vbn vdd vss gm
xl2 bop bon lp ln cfl vbp vpc vcm vbn vdd vss gm
xcl lp ln vcm cfl vbn vdd vss cmfb
xx bop bon vcm vcm hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vdd vss cx_array cu=0.5113p
lb xp sp 1t
cb inj sp 1t
.ends bufferloop
vi_buffer i_buffer 0 dc 0 ac 0
xbuffer i_buffer vbn vbp vpc vcm vdd hi lo 0 bufferloop

.control
op
strcmp fresh "$curplot" "op1"
if $fresh ne 0
  echo Error: operating point failed
  quit
end
set least = 360
foreach loop a1_20m a2_20m b1_20m b2_20m p1_20m a1_2m5 a2_2m5 b1_2m5 b2_2m5 p1_2m5 buffer
  foreach other a1_20m a2_20m b1_20m b2_20m p1_20m a1_2m5 a2_2m5 b1_2m5 b2_2m5 p1_2m5 buffer
    alter vi_$other acmag = 0
  end
  alter vi_$loop acmag = 1
  set before = "$curplot"
  ac dec 40 1k 1g
  strcmp unchanged "$curplot" "$before"
  if $unchanged eq 0
    echo Error: ac analysis failed
    quit
  end
  let loop_gain = -v(x{$loop}.xp)/v(x{$loop}.sp)
  let gain = db(loop_gain)
  let phase = 180 + 180/pi*ph(loop_gain)
  meas ac pm find phase when gain=0 fall=1
  echo pm_$loop = $&pm
  if pm lt $least
    set least = "$&pm"
  end
end
echo pm_deg = $least
.endc
