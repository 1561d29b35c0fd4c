* ottgmc comparator: pair gm, 1 mV resolve time at 60% duty, threshold of each search routing

.param vdd=1.2
vdd vdd 0 {vdd}
xbias vdd vbn vbp vpc vcm bias_ok vdd 0 bias

* input program, one entry a strobe
* Entries 0 and 1 give -1 and +1 mV with swap low. Entries 2 to 50 step x from -12 to +12 mV with swap
* low, entries 51 to 99 repeat the steps with swap high and the replica reversed. x is always the
* replica's difference less the reference's, so the logic keeps a bit above zero in either search.
.func entry() {floor((time - 20n)/100n)}
.func xval(k) {k < 2 ? 2m*k - 1m : (k < 51 ? -12m + (k - 2)*0.5m : -12m + (k - 51)*0.5m)}
.func reversed(k) {k >= 51 ? 1 : 0}

* strobe, 10 MHz clock at 60% duty, so high for the 40 ns low phase
vstrobe strobesource 0 pulse(0 {vdd} 60n 0.2n 0.2n 39.8n 100n)
rstrobe strobesource strobe 100
vswap swapsource 0 pwl(0 0 5.1195u 0 5.12u {vdd})
rswap swapsource swap 100
vpd pd 0 0

* replica held on its array, reference taps through 100 ohm
ecm cm 0 vcm 0 1
bhi hisource 0 v = v(cm) + 0.2 + xval(entry())/4
blo losource 0 v = v(cm) - 0.2 - xval(entry())/4
bvp vpsource 0 v = reversed(entry()) ? v(losource) : v(hisource)
bvn vnsource 0 v = reversed(entry()) ? v(hisource) : v(losource)
rvp vpsource vp 2k
rvn vnsource vn 2k
cvp vp 0 4p
cvn vn 0 4p
brp rpsource 0 v = v(cm) + 0.2 - xval(entry())/4
brn rnsource 0 v = v(cm) - 0.2 + xval(entry())/4
rrp rpsource rp 100
rrn rnsource rn 100

xdut strobe pd swap vp vn rp rn dec vdd 0 comparator
cdec dec 0 5f

.control
save v(strobe) v(dec) v(vcm) v(vdd) v(xdut.latchl) v(xdut.latchr) @n.xdut.xinvp.nsg13_lv_nmos[gm] @n.xdut.xinvn.nsg13_lv_nmos[gm]
op
strcmp fresh "$curplot" "op1"
if $fresh ne 0
  echo Error: operating point failed
  quit
end
let vcm_mv = v(vcm)*1e3
let gm_high_us = @n.xdut.xinvp.nsg13_lv_nmos[gm]*1e6
let gm_low_us = @n.xdut.xinvn.nsg13_lv_nmos[gm]*1e6
let gm_ratio = gm_high_us/gm_low_us
print vcm_mv gm_high_us gm_low_us gm_ratio

set before = "$curplot"
tran 0.1n 10.05u
strcmp unchanged "$curplot" "$before"
if $unchanged eq 0
  echo Error: transient failed
  quit
end

meas tran supply find v(vdd) at=10n
let half = supply/2

* thresholds: first entry of each staircase that decides the other way
meas tran trip_low_s when v(dec)=$&half rise=1 from=280n
meas tran trip_high_s when v(dec)=$&half fall=1 from=5180n
let entry_low = floor((trip_low_s - 20n)/100n)
let entry_high = floor((trip_high_s - 20n)/100n)
let threshold_low_mv = (-12m + (entry_low - 2)*0.5m - 0.25m)*1e3
let threshold_high_mv = (-12m + (entry_high - 51)*0.5m - 0.25m)*1e3
let threshold_mean_mv = (threshold_low_mv + threshold_high_mv)/2

* resolve time two entries past each threshold, 1 to 1.5 mV of overdrive, strobe to a latch node at half supply
let latch_low = (v(xdut.latchl) + v(xdut.latchr) - abs(v(xdut.latchl) - v(xdut.latchr)))/2
let strobe_low = 60n + 100n*(entry_low + 2)
let strobe_high = 60n + 100n*(entry_high + 2)
meas tran resolve_low_s trig at=$&strobe_low targ latch_low val=$&half fall=1 td=$&strobe_low
meas tran resolve_high_s trig at=$&strobe_high targ latch_low val=$&half fall=1 td=$&strobe_high
let resolve_ns = resolve_low_s*1e9
if resolve_high_s gt resolve_low_s
  let resolve_ns = resolve_high_s*1e9
end
print resolve_ns threshold_low_mv threshold_high_mv threshold_mean_mv
.endc
