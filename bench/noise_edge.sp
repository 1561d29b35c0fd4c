* ottgmc input-referred noise at the calibrated code, 20 MHz mode, integrated to that code's -3 dB edge
.include ../spice/filter.spice
.include ../spice/ottgmc.spice
.include ../build/logic/ottgmc_cal_digital.spice
.include pins.inc

.param vdd=1.2

* one source drives both inputs, so the noise is referred to the differential input
* The source resistors are noiseless, so the figure is the IP's own.
vsig sig 0 dc 0 ac 1
esp osp 0 sig 0 0.5
esn osn 0 sig 0 -0.5
esigp sigp osp vcm 0 1
esign sign osn vcm 0 1
rsigp sigp inp 250 noisy=0
rsign sign inn 250 noisy=0
.option rshunt=1e12

.control
.include calibrate_run.control
reset

* the found code through the trim pins, 20 MHz mode
let t4 = $supply_v*(floor($code_v/16) - 2*floor($code_v/32))
let t3 = $supply_v*(floor($code_v/8) - 2*floor($code_v/16))
let t2 = $supply_v*(floor($code_v/4) - 2*floor($code_v/8))
let t1 = $supply_v*(floor($code_v/2) - 2*floor($code_v/4))
let t0 = $supply_v*($code_v - 2*floor($code_v/2))
let high = $supply_v
alter @ven[pwl] = [ 0 $&high 1u $&high ]
alter vovr dc = $&high
alter vtrim4 dc = $&t4
alter vtrim3 dc = $&t3
alter vtrim2 dc = $&t2
alter vtrim1 dc = $&t1
alter vtrim0 dc = $&t0
alter vmode1 dc = 0
alter vmode0 dc = 0

* response, for the edge
save outp outn
set before = "$curplot"
ac dec 200 10k 100meg
strcmp unchanged "$curplot" "$before"
if $unchanged eq 0
  echo Error: the AC analysis found no operating point
  quit
end
let passband = mag(v(outp) - v(outn))
if passband[0] lt 0.5
  echo Error: the AC analysis has no passband, its operating point failed
  quit
end
let gain = db(v(outp) - v(outn))
wrdata noise_gain gain

* input-referred density, 200 points a decade past the edge
* The noise analysis writes nothing while a save list from the sweeps above is in force.
delete all
set before = "$curplot"
noise v(outp,outn) vsig dec 200 10k 40meg
strcmp unchanged "$curplot" "$before"
if $unchanged eq 0
  echo Error: the noise analysis failed
  quit
end
setplot noise1
wrdata noise_input inoise_spectrum
.endc
