* ottgmc bias start-up: a supply ramp with enable high, then enable dropped and raised again on the live supply
.include ../spice/filter.spice

.param vdd=1.2
vsup vdd 0 pwl(0 0 0.2u 0 1.2u {vdd})
* Both cases run in one transient. An operating point of the powered IP with enable low took longer than
* the bench's time-out under load, since ngspice found it only through its transient fallback.
* Each enable edge has a point every 0.25 ns, so it carries breakpoints and the step stays short there.
ven enr 0 pwl(0 0 0.2u 0 1.2u {vdd} 8u {vdd} 8.00025u {0.75*vdd} 8.0005u {0.5*vdd} 8.00075u {0.25*vdd} 8.001u 0
+ 12u 0 12.00025u {0.25*vdd} 12.0005u {0.5*vdd} 12.00075u {0.75*vdd} 12.001u {vdd})
ren enr en 50

xbias en vbn vbp vpc vcm bias_ok vdd 0 bias

* the filter at code 16 in the 20 MHz mode, as the bias load
vhi hi 0 {vdd}
xfilter vcm vcm outp outn vcm vbn vbp vpc 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hi 0 0 0 0 vdd 0 filter
coutp outp 0 0.2p
coutn outn 0 0.2p

* the replica powered down, as before the logic's release; its units' cascode gates load vcm
xreplica vcm vcm 0 0 0 vdd rop ron rop ron rup run rup run 0 0 0 0 0 0 0 vcm vbn vbp vpc vdd 0 replica

.control
save vbn vcm vbp vpc bias_ok vdd

* supply ramp, paused before enable drops
* A reference that has not raised bias_ok by the end of the ramp has not started, so the deck stops
* there. The enable run of a dead reference crawls and would only end at the bench's time-out.
stop when time > 7.95u
tran 2n 20u
let reached = time[length(time) - 1]
if reached lt 7.95u
  echo Error: the transient stopped at $&reached s, inside the supply ramp
  quit 1
end
meas tran supply find v(vdd) at=7.9u
meas tran ok_ramp find v(bias_ok) at=7.9u
if ok_ramp lt supply/2
  * a dead reference: its record ends here and the post gives it the ramp's length
  echo Note: bias_ok is still low at the end of the supply ramp, so the enable run is skipped
  wrdata startup.txt v(vbn) v(vcm) v(vbp) v(vpc) v(bias_ok) v(vdd)
else
  * enable low from 8 us and high again from 12 us
  delete all
  resume
  let reached = time[length(time) - 1]
  if reached lt 19.99u
    echo Error: the transient stopped at $&reached s
    quit 1
  end
  wrdata startup.txt v(vbn) v(vcm) v(vbp) v(vpc) v(bias_ok) v(vdd)
end
.endc
