* ottgmc replica ramp against G T V / C at codes 0, 16 and 31, and its large-signal G

.param vdd=1.2
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
xbias vdd vbn vcm bias_ok vdd 0 bias
.nodeset v(vbn)=0.38 v(vcm)=0.68

* reset, integrate for 100 ns between edge midpoints, hold, then one reset period after the ramp
* Reset is low for the operating point, so that the AC runs see the outputs open.
vrst rst 0 pwl(0 0 10n 0 11n {vdd} 4.25u {vdd} 4.251u 0 4.5u 0 4.501u {vdd} 4.6u {vdd} 4.601u 0)
vint int 0 pwl(0 0 4.3u 0 4.301u {vdd} 4.4u {vdd} 4.401u 0)

* replica as in the top level: its CMFB, the 2.5 MHz array, the comparator as load, wiring and reference
.subckt lane rst int c4 c3 c2 c1 c0 vbn vcm vdd vss drive=0.2
xrep refp refn rst int vss op on ctr vbr cf bp vbn vcm vdd vss replica
xcm op on ctr cf bp vbr vdd vss cmfb
xarray op on c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 c4 c3 c2 c1 c0 vdd vdd vdd vss cap_array
+ cu=1.0691p cfix=0.34p r=0.005
xcomp vss vss op on refp refn dec vdd vss comparator
xcwp op vss cparasitic c=20f
xcwn on vss cparasitic c=20f
xcwrp refp vss cparasitic c=50f
xcwrn refn vss cparasitic c=50f
erp rp ofp vcm vss 1
vofp ofp vss {drive}
ern rn ofn vcm vss 1
vofn ofn vss {-drive}
rrp rp refp 100
rrn rn refn 100
itp vss op dc 0 ac 0.5
itn on vss dc 0 ac 0.5
.ends lane

x0 rst int 0 0 0 0 0 vbn vcm vdd 0 lane
x16 rst int hi 0 0 0 0 vbn vcm vdd 0 lane
x31 rst int hi hi hi hi hi vbn vcm vdd 0 lane

* code 16 at 0.127 V and 0.025 V between the taps
xhalf rst int hi 0 0 0 0 vbn vcm vdd 0 lane drive={0.2*0.127/0.2546}
xsmall rst int hi 0 0 0 0 vbn vcm vdd 0 lane drive={0.2*0.025/0.2546}

* the replica node without its array, for its own capacitance
ecm cm 0 vcm 0 1
xrown cm cm 0 0 0 own_p own_n own_ctr own_vbr own_cf own_bp vbn vcm vdd 0 replica
xcmown own_p own_n own_ctr own_cf own_bp own_vbr vdd 0 cmfb
xcompown 0 0 own_p own_n cm cm own_dec vdd 0 comparator
xcwownp own_p 0 cparasitic c=20f
xcwownn own_n 0 cparasitic c=20f
itownp 0 own_p dc 0 ac 0.5
itownn own_n 0 dc 0 ac 0.5

* small-signal G of a filter unit, outputs held at vcm
vgp gip cm dc 0 ac 0.5
vgn gin cm dc 0 ac -0.5
xug gip gin ogp ogn cfg bpg vbn vcm vdd 0 gm
xcg ogp ogn vcm cfg bpg vbn vdd 0 cmfb
vhgp ogp cm 0
vhgn ogn cm 0

.control
op
let vcm_mv = v(vcm)*1e3
print vcm_mv

* With 0.5 A into one output and out of the other, the differential voltage is one side's impedance.
ac lin 1 10meg 10meg
let w = 2*pi*10meg
let c_own = imag(1/(v(own_p) - v(own_n)))/w
let c_0 = imag(1/(v(x0.op) - v(x0.on)))/w
let c_16 = imag(1/(v(x16.op) - v(x16.on)))/w
let c_31 = imag(1/(v(x31.op) - v(x31.on)))/w
let c_own_pf = c_own*1e12
let c0_pf = c_0*1e12
let c16_pf = c_16*1e12
let c31_pf = c_31*1e12
let c16_formula_pf = (8*1.0691p*(0.7 + 0.6*16/31) - 0.34p + c_own)*1e12
print c_own_pf c0_pf c16_pf c31_pf c16_formula_pf
set keep_c0 = "$&c_0"
set keep_c16 = "$&c_16"
set keep_c31 = "$&c_31"

ac lin 1 1k 1k
let g = real(i(vhgp) - i(vhgn))
let g_unit_us = g*1e6
print g_unit_us
set keep_g = "$&g"

tran 0.5n 4.7u
let d0 = v(x0.op) - v(x0.on)
let d16 = v(x16.op) - v(x16.on)
let d31 = v(x31.op) - v(x31.on)
let dhalf = v(xhalf.op) - v(xhalf.on)
let dsmall = v(xsmall.op) - v(xsmall.on)
let in0 = v(x0.xrep.inp) - v(x0.xrep.inn)
let in16 = v(x16.xrep.inp) - v(x16.xrep.inn)
let in31 = v(x31.xrep.inp) - v(x31.xrep.inn)
let inhalf = v(xhalf.xrep.inp) - v(xhalf.xrep.inn)
let insmall = v(xsmall.xrep.inp) - v(xsmall.xrep.inn)
meas tran ramp_0 find d0 at=4.402u
meas tran ramp_16 find d16 at=4.402u
meas tran ramp_31 find d31 at=4.402u
meas tran ramp_half find dhalf at=4.402u
meas tran ramp_small find dsmall at=4.402u
meas tran vin_0 find in0 at=4.35u
meas tran vin_16 find in16 at=4.35u
meas tran vin_31 find in31 at=4.35u
meas tran vin_half find inhalf at=4.35u
meas tran vin_small find insmall at=4.35u

* ramp against G T V / C
let ramp0_mv = ramp_0*1e3
let ramp16_mv = ramp_16*1e3
let ramp31_mv = ramp_31*1e3
let ideal0_mv = $keep_g*100n*vin_0/$keep_c0*1e3
let ideal16_mv = $keep_g*100n*vin_16/$keep_c16*1e3
let ideal31_mv = $keep_g*100n*vin_31/$keep_c31*1e3
let ratio0 = ramp0_mv/ideal0_mv
let ratio16 = ramp16_mv/ideal16_mv
let ratio31 = ramp31_mv/ideal31_mv
print ramp0_mv ideal0_mv ratio0 ramp16_mv ideal16_mv ratio16 ramp31_mv ideal31_mv ratio31

* large-signal G at code 16 from the three drive levels
let g_full_us = ramp_16*$keep_c16/(100n*vin_16)*1e6
let g_half_us = ramp_half*$keep_c16/(100n*vin_half)*1e6
let g_small_us = ramp_small*$keep_c16/(100n*vin_small)*1e6
let ratio_half = g_half_us/($keep_g*1e6)
let ratio_small = g_small_us/($keep_g*1e6)
let vin16_mv = vin_16*1e3
print vin16_mv g_full_us g_half_us g_small_us ratio_half ratio_small

* headroom at the decision: source of the rising side, cascode of the falling side
let vsd0 = v(vdd) - v(x0.op)
let vsd16 = v(vdd) - v(x16.op)
let vsd31 = v(vdd) - v(x31.op)
let vcas0 = v(x0.on) - v(x0.xrep.dn)
let vcas16 = v(x16.on) - v(x16.xrep.dn)
let vcas31 = v(x31.on) - v(x31.xrep.dn)
meas tran vsd_0 find vsd0 at=4.45u
meas tran vsd_16 find vsd16 at=4.45u
meas tran vsd_31 find vsd31 at=4.45u
meas tran vcas_0 find vcas0 at=4.45u
meas tran vcas_16 find vcas16 at=4.45u
meas tran vcas_31 find vcas31 at=4.45u
let vsd0_mv = vsd_0*1e3
let vsd16_mv = vsd_16*1e3
let vsd31_mv = vsd_31*1e3
let vcas0_mv = vcas_0*1e3
let vcas16_mv = vcas_16*1e3
let vcas31_mv = vcas_31*1e3
print vsd0_mv vcas0_mv vsd16_mv vcas16_mv vsd31_mv vcas31_mv

* sink on the low input side, balanced and while integrating
meas tran sink_rest find v(x16.xrep.sn) at=4.2u
meas tran sink_low find v(x16.xrep.sn) at=4.35u
let sink_low_mv = sink_low*1e3
let sink_drop_mv = (sink_rest - sink_low)*1e3
print sink_low_mv sink_drop_mv

* droop from the end of integration to the decision
meas tran held_16 find d16 at=4.45u
let droop16_pct = 100*(ramp_16 - held_16)/ramp_16
print droop16_pct

* left after one reset period that follows the ramp
meas tran left_0 find d0 at=4.6u
meas tran left_16 find d16 at=4.6u
meas tran left_31 find d31 at=4.6u
let reset0_uv = left_0*1e6
let reset16_uv = left_16*1e6
let reset31_uv = left_31*1e6
print reset0_uv reset16_uv reset31_uv
.endc
