* ottgmc buffer between the biquads: gain, output common mode and output resistance

.param vdd=1.2
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
xbias vdd vbn vcm bias_ok vdd 0 bias
.nodeset v(vbn)=0.38 v(vcm)=0.68
ecm cm 0 vcm 0 1

* gain, inputs at vcm as node 2 of biquad A holds them
vgp gip cm dc 0 ac 0.5
vgn gin cm dc 0 ac -0.5
xbg gip gin gop gon gcf gbp vbn vdd 0 buffer
xcg gop gon vcm gcf gbp vbn vdd 0 cmfb

* its load in the filter: the Cx array of biquad B at code 16 in the 20 MHz mode, and one unit
* Node 2 of biquad B carries several pF, so the array's far side sits on vcm here.
xkg gop gon cm cm hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 cx_array cu=0.5113p
xug gop gon ugp ugn ucg ubg vbn vcm vdd 0 gm
xcug ugp ugn vcm ucg ubg vbn vdd 0 cmfb
vhgp ugp cm 0
vhgn ugn cm 0

* output resistance, a differential test current into the outputs, inputs at vcm
xbz cm cm zop zon zcf zbp vbn vdd 0 buffer
xcz zop zon vcm zcf zbp vbn vdd 0 cmfb
xkz zop zon cm cm hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 cx_array cu=0.5113p
xuz zop zon uzp uzn ucz ubz vbn vcm vdd 0 gm
xcuz uzp uzn vcm ucz ubz vbn vdd 0 cmfb
vhzp uzp cm 0
vhzn uzn cm 0
izp 0 zop dc 0 ac 0.5
izn zon 0 dc 0 ac 0.5

.control
op
let vcm_mv = v(vcm)*1e3
let buffer_cm_offset_mv = ((v(gop) + v(gon))/2 - v(vcm))*1e3
print vcm_mv buffer_cm_offset_mv

* With 0.5 A into one output and out of the other, the differential voltage reads the resistance of one side.
ac lin 1 1k 1k
let buffer_gain_db = db(v(gop) - v(gon))
let buffer_rog = real(v(zop) - v(zon))*153u
print buffer_gain_db buffer_rog

ac lin 1 20meg 20meg
let buffer_rog_20m = real(v(zop) - v(zon))*153u
print buffer_rog_20m
.endc
