* ottgmc unit transconductor: G, G/gout at three output levels, integrator excess phase at 20 MHz

.param vdd=1.2
vdd vdd 0 {vdd}
xbias vdd vbn vcm bias_ok vdd 0 bias
.nodeset v(vbn)=0.38 v(vcm)=0.68

* input common mode and output holds, all referred to the bias's vcm
ecm cm 0 vcm 0 1
vup up cm 0.2
vdown down cm -0.2

* G at vcm, outputs held
vgp gip cm dc 0 ac 0.5
vgn gin cm dc 0 ac -0.5
xug gip gin ogp ogn cfg bpg vbn vcm vdd 0 gm
xcg ogp ogn vcm cfg bpg vbn vdd 0 cmfb
vhgp ogp cm 0
vhgn ogn cm 0

* gout at vcm, outputs driven in antiphase, input shorted
xuo cm cm oop oon cfo bpo vbn vcm vdd 0 gm
xco oop oon vcm cfo bpo vbn vdd 0 cmfb
vhop oop cm dc 0 ac 0.5
vhon oon cm dc 0 ac -0.5

* G with one output at vcm+0.2 and the other at vcm-0.2
vsp sip cm dc 0 ac 0.5
vsn sin cm dc 0 ac -0.5
xus sip sin osp osn cfs bps vbn vcm vdd 0 gm
xcs osp osn vcm cfs bps vbn vdd 0 cmfb
vhsp osp up 0
vhsn osn down 0

* gout of each side at that level
* Each feedback gate takes its DC level from a held copy with no AC drive, so that driving one side alone
* reads that side's output conductance and not the common-mode loop.
xur cm cm orp orn cfr bpr vbn vcm vdd 0 gm
xcr orp orn vcm cfr bpr vbn vdd 0 cmfb
vhrp orp up 0
vhrn orn down 0
efh cfh 0 cfr 0 1
xuh cm cm ohp ohn cfh bph vbn vcm vdd 0 gm
xch ohp ohn vcm cfhloop bph vbn vdd 0 cmfb
vhhp ohp up dc 0 ac 1
vhhn ohn down 0
efl cfl 0 cfr 0 1
xul cm cm olp oln cfl bpl vbn vcm vdd 0 gm
xcl olp oln vcm cflloop bpl vbn vdd 0 cmfb
vhlp olp up 0
vhln oln down dc 0 ac 1

* integrator on the 20 MHz unit capacitor
vip iip cm dc 0 ac 0.5
vin iin cm dc 0 ac -0.5
xui iip iin oip oin cfi bpi vbn vcm vdd 0 gm
xci oip oin vcm cfi bpi vbn vdd 0 cmfb
cip oip 0 1.217p
cin oin 0 1.217p

.control
op
let vcm_mv = v(vcm)*1e3
print vcm_mv

ac lin 1 1k 1k
let g = real(i(vhgp) - i(vhgn))
let gout = -real(i(vhop) - i(vhon))
let g_hi = 2*real(i(vhsp))
let g_lo = -2*real(i(vhsn))
let gout_hi = -real(i(vhhp))
let gout_lo = -real(i(vhln))
let g_us = g*1e6
let g_gout = g/gout
let g_us_hi = g_hi*1e6
let g_us_lo = g_lo*1e6
let g_gout_hi = g_hi/gout_hi
let g_gout_lo = g_lo/gout_lo
set keep_gain = "$&g_gout"
print g_us g_gout g_us_hi g_gout_hi g_us_lo g_gout_lo

ac lin 1 20meg 20meg
let h = v(oip) - v(oin)
let int_phase_deg = 180/pi*cph(h)
let loss_lead_deg = 180/pi*atan(mag(h)/$keep_gain)
let excess_phase_deg = int_phase_deg + 90 - loss_lead_deg
print int_phase_deg loss_lead_deg excess_phase_deg
.endc
