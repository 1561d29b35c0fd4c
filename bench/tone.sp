* ottgmc calibration, then a 1 MHz tone in the 20 MHz mode
.include ../spice/filter.spice
.include ../spice/ottgmc.spice
.include ../build/logic/ottgmc_cal_digital.spice
.include pins.inc

.param vdd=1.2

* 1 MHz tone, 50 mV peak differential for 100 mVpp out, 250 ohm a side
* The tone's start is set once done has risen, so it never overlaps the calibration.
esigp sigp osp vcm 0 1
vsigp osp 0 sin(0 25m 1meg 1)
esign sign osn vcm 0 1
vsign osn 0 sin(0 -25m 1meg 1)
rsigp sigp inp 250
rsign sign inn 250

.control
* XSPICE devices would lower trtol to 1 for the whole run
set xtrtol=7
save done outp outn inp inn vdd vdd#branch

* Started from rest, as the calibrate bench. The run pauses when done rises, starts the tone 300 ns
* later on a clock boundary, and runs 3.1 us more: a microsecond of settling and two measured periods.
stop when v(done) > 0.6 when time > 210n
tran 1n 14u 0 5n uic
let last = length(time) - 1
let done_now = v(done)[last]
if done_now lt 0.6
  let reached = time[last]
  echo Error: the tone transient stopped at $&reached s without done
  quit
end
let t_tone = floor(time[last]/100n)*100n + 300n
alter @vsigp[sin] = [ 0 25m 1meg $&t_tone ]
alter @vsign[sin] = [ 0 -25m 1meg $&t_tone ]
let t_end = t_tone + 3.1u
delete all
stop when time > $&t_end
resume
let reached = time[length(time) - 1]
if reached lt t_end
  echo Error: the tone transient stopped at $&reached s
  quit
end

* A failed measure keeps the old value, so a run in which done never rises is caught here too.
let done_at = -1
meas tran done_at when v(done)=0.6 rise=1 td=210n
if done_at lt 0
  echo Error: done never rose, the calibration did not finish
  quit
end
let done_us = (done_at - 200n)*1e6
let t_from = t_tone + 1u
let t_to = t_tone + 3u
meas tran supply find v(vdd) at=$&t_to
meas tran current avg vdd#branch from=$&t_from to=$&t_to
let power_mw = -current*supply*1e3
print done_us power_mw
let out = v(outp) - v(outn)
let in = v(inp) - v(inn)
wrdata tone.txt out in
.endc
