* ottgmc device capacitance of each integrator node, 20 MHz, per side, arrays left out

.param vdd=1.2
vdd vdd 0 {vdd}
xbias vdd vbn vbp vpc vcm bias_ok vdd 0 bias
.nodeset v(vbn)=0.23 v(vbp)=0.8 v(vpc)=0.68 v(vcm)=0.75
ecm cm 0 vcm 0 1

* A unit whose inputs hang on the node, with its outputs held at vcm.
.subckt load ip in cm vbn vbp vpc vcm vdd vss
xu ip in hp hn cf vbp vpc vcm vbn vdd vss gm
xc hp hn vcm cf vbn vdd vss cmfb
vhp hp cm 0
vhn hn cm 0
.ends load

* node 1 of biquad A: two units on it, one load
xa1u1 cm cm a1p a1n cfa1 vbp vpc vcm vbn vdd 0 gm
xa1u2 cm cm a1p a1n cfa1 vbp vpc vcm vbn vdd 0 gm
xa1c a1p a1n vcm cfa1 vbn vdd 0 cmfb
xa1l1 a1p a1n cm vbn vbp vpc vcm vdd 0 load

* node 2 of biquad A: two units, its own unit's and the node-1 unit's inputs, the buffer
xa2u1 cm cm a2p a2n cfa2 vbp vpc vcm vbn vdd 0 gm
xa2u2 a2n a2p a2p a2n cfa2 vbp vpc vcm vbn vdd 0 gm
xa2c a2p a2n vcm cfa2 vbn vdd 0 cmfb
xa2l1 a2n a2p cm vbn vbp vpc vcm vdd 0 load
xa2b a2p a2n bp bn vcm cfb cfb vbp vbn vdd 0 buffer
cbp bp 0 0.5p
cbn bn 0 0.5p

* node 1 of biquad B: two units, four loads
xb1u1 cm cm b1p b1n cfb1 vbp vpc vcm vbn vdd 0 gm
xb1u2 cm cm b1p b1n cfb1 vbp vpc vcm vbn vdd 0 gm
xb1c b1p b1n vcm cfb1 vbn vdd 0 cmfb
xb1l1 b1p b1n cm vbn vbp vpc vcm vdd 0 load
xb1l2 b1p b1n cm vbn vbp vpc vcm vdd 0 load
xb1l3 b1p b1n cm vbn vbp vpc vcm vdd 0 load
xb1l4 b1p b1n cm vbn vbp vpc vcm vdd 0 load

* node 2 of biquad B: five units, its own unit's, b1's and p1's inputs
xb2u1 cm cm b2p b2n cfb2 vbp vpc vcm vbn vdd 0 gm
xb2u2 cm cm b2p b2n cfb2 vbp vpc vcm vbn vdd 0 gm
xb2u3 cm cm b2p b2n cfb2 vbp vpc vcm vbn vdd 0 gm
xb2u4 cm cm b2p b2n cfb2 vbp vpc vcm vbn vdd 0 gm
xb2u5 b2n b2p b2p b2n cfb2 vbp vpc vcm vbn vdd 0 gm
xb2c b2p b2n vcm cfb2 vbn vdd 0 cmfb
xb2l1 b2n b2p cm vbn vbp vpc vcm vdd 0 load
xb2l2 b2p b2n cm vbn vbp vpc vcm vdd 0 load

* first-order node: two units, its own unit's input
xp1u1 cm cm p1p p1n cfp1 vbp vpc vcm vbn vdd 0 gm
xp1u2 p1n p1p p1p p1n cfp1 vbp vpc vcm vbn vdd 0 gm
xp1c p1p p1n vcm cfp1 vbn vdd 0 cmfb

* 0.5 A into one side and out of the other, so 1/(vp - vn) is one side's admittance
ia1p 0 a1p dc 0 ac 0.5
ia1n a1n 0 dc 0 ac 0.5
ia2p 0 a2p dc 0 ac 0.5
ia2n a2n 0 dc 0 ac 0.5
ib1p 0 b1p dc 0 ac 0.5
ib1n b1n 0 dc 0 ac 0.5
ib2p 0 b2p dc 0 ac 0.5
ib2n b2n 0 dc 0 ac 0.5
ip1p 0 p1p dc 0 ac 0.5
ip1n p1n 0 dc 0 ac 0.5

.control
op
ac lin 1 20meg 20meg
let w = 2*pi*20meg
let a1_ff = imag(1/(v(a1p) - v(a1n)))/w*1e15
let a2_ff = imag(1/(v(a2p) - v(a2n)))/w*1e15
let b1_ff = imag(1/(v(b1p) - v(b1n)))/w*1e15
let b2_ff = imag(1/(v(b2p) - v(b2n)))/w*1e15
let p1_ff = imag(1/(v(p1p) - v(p1n)))/w*1e15
print a1_ff a2_ff b1_ff b2_ff p1_ff
.endc
