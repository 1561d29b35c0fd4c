* ottgmc input-referred noise, 20 MHz mode, code 16 through the trim pins
.include ../spice/filter.spice
.include ../spice/ottgmc.spice
.include ../build/logic/ottgmc_cal.spice

.param vdd=1.2
vdd vdd 0 {vdd}

* enable high, clock idle, code 16 and the 20 MHz mode through 1 kohm
ven enr 0 {vdd}
ren enr en 1k
vclk clkr 0 0
rclk clkr clk 1k
vhi hi 0 {vdd}
rmode1 0 mode1 1k
rmode0 0 mode0 1k
rovr hi trim_ovr 1k
rtrim4 hi trim_in4 1k
rtrim3 0 trim_in3 1k
rtrim2 0 trim_in2 1k
rtrim1 0 trim_in1 1k
rtrim0 0 trim_in0 1k

* reference around the IP's own vcm
erefp refpr ofp vcm 0 1
vofp ofp 0 0.2
erefn refnr ofn vcm 0 1
vofn ofn 0 -0.2
rrefp refpr refp 100 noisy=0
rrefn refnr refn 100 noisy=0

* one source drives both inputs, so the noise is referred to the differential input
vsig sig 0 dc 0 ac 1
bsigp sigp 0 v = v(vcm) + 0.5*v(sig)
bsign sign 0 v = v(vcm) - 0.5*v(sig)
rsigp sigp inp 250 noisy=0
rsign sign inn 250 noisy=0

coutp outp 0 0.2p
coutn outn 0 0.2p

xdut inp inn outp outn vcm refp refn clk en mode1 mode0 trim_ovr trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ done code4 code3 code2 code1 code0 vdd 0 ottgmc

.control
noise v(outp,outn) vsig dec 50 10k 20meg
setplot noise2
let vin_uvrms = inoise_total*1e6
print vin_uvrms
.endc
