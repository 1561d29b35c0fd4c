ottgmc comparator: decisions at +-1 mV, decision time, offset, replica common-mode error, power-down
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/comparator.spice
.param vdd=1.2
.param vcm=0.6

* input program, one entry a strobe
* Entries 0 to 6 alternate -1 and +1 mV, the last four with +20 mV and then -20 mV on both replica inputs.
* Entries 7 to 55 step from -6 to +6 mV, 56 to 104 repeat the steps with +20 mV on the replica side, and the
* rest hold -1 mV with pd high, so dec must keep the 1 of the last step.
.func dval(k) {k < 7 ? (k - 2*floor(k/2))*2m - 1m : (k < 56 ? -6m + (k - 7)*0.25m : (k < 105 ? -6m + (k - 56)*0.25m : -1m))}
.func cmval(k) {(k == 3 || k == 4) ? 20m : ((k == 5 || k == 6) ? -20m : ((k >= 56 && k < 105) ? 20m : 0))}
.func entry() {floor((time - 20n)/100n)}

* supplies, the strobe driver's own, so vsupply carries the comparator alone
vsupply vdd 0 {vdd}
vlogic vddlogic 0 {vdd}

* strobe from a kit cell, 10 MHz, high for half a period
vclock clock 0 pulse(0 {vdd} 50n 50p 50p 50n 100n)
xdriver strobe clock vddlogic 0 sg13g2_buf_2

* power-down for the last five strobes
vpd pdsource 0 pwl(0 0 10.52u 0 10.5201u {vdd})
rpd pdsource pd 100

* replica outputs: held on the array, so a high-impedance source with capacitance
bvp vpsource 0 v = {vcm + 0.2} + cmval(entry()) + dval(entry())/4
bvn vnsource 0 v = {vcm - 0.2} + cmval(entry()) - dval(entry())/4
rvp vpsource vp 2k
rvn vnsource vn 2k
cvp vp 0 4p
cvn vn 0 4p

* reference taps through 100 ohm
brp rpsource 0 v = {vcm + 0.2} - dval(entry())/4
brn rnsource 0 v = {vcm - 0.2} + dval(entry())/4
rrp rpsource rp 100
rrn rnsource rn 100

xdut strobe pd vp vn rp rn dec vdd 0 comparator
cdec dec 0 5f

.options method=gear reltol=1e-4
.tran 0.1n 11.05u

.control
set num_threads=1
save v(strobe) v(dec) v(vdd) vsupply#branch
run

* decisions, each sampled in the following precharge
meas tran supply_v find v(vdd) at=10n
meas tran dec_minus_v find v(dec) at=115n
meas tran dec_plus_v find v(dec) at=215n
meas tran dec_plus_cm_v find v(dec) at=415n
meas tran dec_minus_cm_v find v(dec) at=515n
meas tran dec_plus_cmneg_v find v(dec) at=615n
meas tran dec_minus_cmneg_v find v(dec) at=715n

* decision time from strobe to dec, rising and falling
meas tran tdec_rise_s trig v(strobe) val=0.6 rise=2 targ v(dec) val=0.6 rise=1 td=100n
meas tran tdec_fall_s trig v(strobe) val=0.6 rise=3 targ v(dec) val=0.6 fall=1 td=200n

* offset, first strobe of each staircase that decides 1, and -999 where the first step already does
meas tran trip_s when v(dec)=0.6 rise=1 from=720n
meas tran trip_cm_s when v(dec)=0.6 rise=1 from=5620n

* supply
meas tran idd_a avg vsupply#branch from=720n to=5520n
meas tran idd_pd_a avg vsupply#branch from=10.8u to=11u
meas tran dec_pd_v find v(dec) at=11u

let dec_plus_1mv = dec_plus_v/supply_v
let dec_minus_1mv = dec_minus_v/supply_v
let dec_plus_1mv_cm = dec_plus_cm_v/supply_v
let dec_minus_1mv_cm = dec_minus_cm_v/supply_v
let dec_plus_1mv_cmneg = dec_plus_cmneg_v/supply_v
let dec_minus_1mv_cmneg = dec_minus_cmneg_v/supply_v
let decision_rise_ns = tdec_rise_s*1e9
let decision_fall_ns = tdec_fall_s*1e9
let offset_mv = (-6e-3 + (floor(trip_s/100e-9) - 7)*0.25e-3 - 0.125e-3)*1e3
let offset_cm_mv = (-6e-3 + (floor(trip_cm_s/100e-9) - 56)*0.25e-3 - 0.125e-3)*1e3
if floor(trip_s/100e-9) le 7
  let offset_mv = -999
end
if floor(trip_cm_s/100e-9) le 56
  let offset_cm_mv = -999
end
let cm_shift_mv = offset_cm_mv - offset_mv
let idd_ua = -idd_a*1e6
let idd_pd_ua = -idd_pd_a*1e6
let dec_held_pd = dec_pd_v/supply_v
print dec_plus_1mv dec_minus_1mv dec_plus_1mv_cm dec_minus_1mv_cm dec_plus_1mv_cmneg dec_minus_1mv_cmneg
print decision_rise_ns decision_fall_ns offset_mv offset_cm_mv cm_shift_mv idd_ua idd_pd_ua dec_held_pd
.endc
.end
