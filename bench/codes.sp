* ottgmc 20 MHz and 2.5 MHz modes at six trim codes forced through the override
.include ../spice/filter.spice
.include ../spice/ottgmc.spice
.include ../build/logic/ottgmc_cal_digital.spice
.include pins.inc

.param vdd=1.2

.include ac_input.inc

.control
* Each AC sweep makes a new plot, where vectors of the last one are out of reach, so the supply is kept
* as a variable.
let high = @vdd[dc]
set supply_v = $&high

* en high, override on
alter @ven[pwl] = [ 0 $&high 1u $&high ]
alter vovr dc = $&high

* A failed operating point leaves the last plot current, so every sweep must make a new one.
save outp outn
foreach code 0 6 12 18 24 31
  let t4 = $supply_v*(floor($code/16) - 2*floor($code/32))
  let t3 = $supply_v*(floor($code/8) - 2*floor($code/16))
  let t2 = $supply_v*(floor($code/4) - 2*floor($code/8))
  let t1 = $supply_v*(floor($code/2) - 2*floor($code/4))
  let t0 = $supply_v*($code - 2*floor($code/2))
  alter vtrim4 dc = $&t4
  alter vtrim3 dc = $&t3
  alter vtrim2 dc = $&t2
  alter vtrim1 dc = $&t1
  alter vtrim0 dc = $&t0

  foreach mode 0 3
    let m1 = $supply_v*floor($mode/2)
    let m0 = $supply_v*($mode - 2*floor($mode/2))
    alter vmode1 dc = $&m1
    alter vmode0 dc = $&m0
    set before = "$curplot"
    ac dec 100 10k 200meg
    strcmp unchanged "$curplot" "$before"
    if $unchanged eq 0
      echo Error: the AC analysis of mode $mode at code $code found no operating point
      quit
    end
    * When the operating point fails, ngspice still runs the sweep, on a zero solution.
    let passband = mag(v(outp) - v(outn))
    if passband[0] lt 0.5
      echo Error: the AC analysis of mode $mode at code $code has no passband, its operating point failed
      quit
    end
    let gain = db(v(outp) - v(outn))
    wrdata ac_mode_{$mode}_code_{$code} gain
  end
end
.endc
