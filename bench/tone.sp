* ottgmc calibration, then a 1 MHz tone in the 20 MHz mode
.include ../spice/filter.spice
.include ../spice/ottgmc.spice
.include ../build/logic/ottgmc_cal.spice

.param vdd=1.2
vdd vdd 0 {vdd}

* enable at 200 ns, 10 MHz clock, both with 1 ns edges through 50 ohm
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

* 1 MHz tone from 6.5 us, 50 mV peak differential for 100 mVpp out, 250 ohm a side
esigp sigp osp vcm 0 1
vsigp osp 0 sin(0 25m 1meg 6.5u)
esign sign osn vcm 0 1
vsign osn 0 sin(0 -25m 1meg 6.5u)
rsigp sigp inp 250
rsign sign inn 250

* next stage
coutp outp 0 0.2p
coutn outn 0 0.2p

xdut inp inn outp outn vcm refp refn clk en mode1 mode0 trim_ovr trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ done code4 code3 code2 code1 code0 vdd 0 ottgmc

.option trtol=1

.control
save done outp outn inp inn vdd vdd#branch
* The run starts from rest instead of an operating point: with everything powered down, the operating
* point failed or took tens of minutes at the cold corners.
tran 1n 11.5u uic
meas tran done_at when v(done)=0.6 rise=1 td=210n
meas tran supply find v(vdd) at=11u
meas tran current avg vdd#branch from=8.5u to=11.5u
let power_mw = -current*supply*1e3
print power_mw
let out = v(outp) - v(outn)
let in = v(inp) - v(inn)
wrdata tone.txt out in
.endc
