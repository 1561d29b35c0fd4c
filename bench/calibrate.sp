* ottgmc calibration from enable to done, then the four modes at the code it found
.include ../spice/filter.spice
.include ../spice/ottgmc.spice
.include ../build/logic/ottgmc_cal.spice

.param vdd=1.2
vdd vdd 0 {vdd}

* enable at 200 ns, 10 MHz clock, both with 1 ns edges through 50 ohm
* done is taken after enable, since the logic outputs settle from rest in the first nanoseconds.
ven enr 0 pulse(0 {vdd} 200n 1n 1n 1 2)
ren enr en 50
vclk clkr 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clkr clk 50

* mode and trim pins, through 1 kohm
vmode1 m1r 0 0
vmode0 m0r 0 0
vovr ovrr 0 0
vtrim4 t4r 0 0
vtrim3 t3r 0 0
vtrim2 t2r 0 0
vtrim1 t1r 0 0
vtrim0 t0r 0 0
rmode1 m1r mode1 1k
rmode0 m0r mode0 1k
rovr ovrr trim_ovr 1k
rtrim4 t4r trim_in4 1k
rtrim3 t3r trim_in3 1k
rtrim2 t2r trim_in2 1k
rtrim1 t1r trim_in1 1k
rtrim0 t0r trim_in0 1k

* 0.4 V reference around the IP's own vcm, 100 ohm a side
erefp refpr ofp vcm 0 1
vofp ofp 0 0.2
erefn refnr ofn vcm 0 1
vofn ofn 0 -0.2
rrefp refpr refp 100
rrefn refnr refn 100

* input at vcm, 250 ohm a side, AC drive for the response
esigp sigp osp vcm 0 1
vsigp osp 0 dc 0 ac 0.5
esign sign osn vcm 0 1
vsign osn 0 dc 0 ac -0.5
rsigp sigp inp 250
rsign sign inn 250

* next stage
coutp outp 0 0.2p
coutn outn 0 0.2p

xdut inp inn outp outn vcm refp refn clk en mode1 mode0 trim_ovr trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ done code4 code3 code2 code1 code0 vdd 0 ottgmc

.control
save done code4 code3 code2 code1 code0 vdd
* The run starts from rest instead of an operating point: with everything powered down, the operating
* point failed or took tens of minutes at the cold corners.
tran 1n 7.5u uic
meas tran done_at when v(done)=0.6 rise=1 td=210n
let done_us = (done_at - 200n)*1e6
meas tran c4 find v(code4) at=7.4u
meas tran c3 find v(code3) at=7.4u
meas tran c2 find v(code2) at=7.4u
meas tran c1 find v(code1) at=7.4u
meas tran c0 find v(code0) at=7.4u
let code = 16*(c4 gt 0.6) + 8*(c3 gt 0.6) + 4*(c2 gt 0.6) + 2*(c1 gt 0.6) + (c0 gt 0.6)
print done_us code

* the found code through the trim pins, enable held high for the operating point
meas tran supply find v(vdd) at=7.4u
let t4 = supply*(c4 gt 0.6)
let t3 = supply*(c3 gt 0.6)
let t2 = supply*(c2 gt 0.6)
let t1 = supply*(c1 gt 0.6)
let t0 = supply*(c0 gt 0.6)
set sup = $&supply
set trim4 = $&t4
set trim3 = $&t3
set trim2 = $&t2
set trim1 = $&t1
set trim0 = $&t0
alter @ven[pulse] = [ $sup $sup 0 1n 1n 1 2 ]
alter vovr dc = $sup
alter vtrim4 dc = $trim4
alter vtrim3 dc = $trim3
alter vtrim2 dc = $trim2
alter vtrim1 dc = $trim1
alter vtrim0 dc = $trim0
save outp outn
foreach mode 0 1 2 3
  let m1 = $sup*floor($mode/2)
  let m0 = $sup*($mode - 2*floor($mode/2))
  alter vmode1 dc = $&m1
  alter vmode0 dc = $&m0
  ac dec 100 10k 200meg
  let gain = db(v(outp) - v(outn))
  wrdata ac_mode_$mode gain
end
.endc
