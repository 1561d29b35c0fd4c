* ottgmc replica ramp at codes 0, 15.75, 16 and 31: ramp over G T V / C and device margins

.param vdd=1.2
vdd vdd 0 {vdd}

xbias vdd vbn vbp vpc vcm bias_ok vdd 0 bias

* clock at 40% duty: reset to 1 us, integrate 1.0 to 1.1 us, decision on the falling edge at 1.14 us,
* then reset again from 1.2 us
vrst rst 0 pwl(0 {vdd} 0.9995u {vdd} 1.0u {vdd} 1.0005u 0 1.1995u 0 1.2u 0 1.2005u {vdd})
vint int 0 pwl(0 0 0.9995u 0 1.0u 0 1.0005u {vdd} 1.0995u {vdd} 1.1u {vdd} 1.1005u 0)

.subckt lane rst int swap c6 c5 c4 c3 c2 c1 c0 vcm vbn vbp vpc vdd vss drive=0.2
* reference, 0.4 V around vcm through 100 ohm, comparator inputs as load
erp rpsource vss vcm vss 1
vrp rpsource2 rpsource {drive}
rrp rpsource2 refp 100
ern rnsource vss vcm vss 1
vrn rnsource rnsource2 {drive}
rrn rnsource2 refn 100
xrep refp refn rst int swap vss outp outn outp outn up un up un c6 c5 c4 c3 c2 c1 c0 vcm vbn vbp vpc vdd vss replica
xcwp outp vss cparasitic c=60f
xcwn outn vss cparasitic c=60f
.ends lane

vhi hi 0 {vdd}
x0 rst int 0 0 0 0 0 0 0 0 vcm vbn vbp vpc vdd 0 lane
xmid rst int 0 0 hi hi hi hi hi hi vcm vbn vbp vpc vdd 0 lane
x16 rst int 0 hi 0 0 0 0 0 0 vcm vbn vbp vpc vdd 0 lane
x31 rst int 0 hi hi hi hi hi 0 0 vcm vbn vbp vpc vdd 0 lane

* code 16 with the taps reversed
x16s rst int hi hi 0 0 0 0 0 0 vcm vbn vbp vpc vdd 0 lane

* code 16 at a tenth of the drive, for the replica unit's own small-signal G
xsmall rst int 0 hi 0 0 0 0 0 0 vcm vbn vbp vpc vdd 0 lane drive=0.02

* array capacitance at each code, outputs driven against held virtual grounds
ecmc cmc 0 vcm 0 1
vcp cp cmc dc 0 ac 1
vcn cn cmc dc 0 ac -1
vgp0 g0p cmc 0
vgn0 g0n cmc 0
xa0 cp cn g0p g0n 0 0 0 0 0 0 0 vdd 0 replica_array
vgpm gmp cmc 0
vgnm gmn cmc 0
xamid cp cn gmp gmn 0 hi hi hi hi hi hi vdd 0 replica_array
vgp16 g16p cmc 0
vgn16 g16n cmc 0
xa16 cp cn g16p g16n hi 0 0 0 0 0 0 vdd 0 replica_array
vgp31 g31p cmc 0
vgn31 g31n cmc 0
xa31 cp cn g31p g31n hi hi hi hi hi 0 0 vdd 0 replica_array

* small-signal G of a filter unit, outputs held at vcm
vgp gip cmc dc 0 ac 0.5
vgn gin cmc dc 0 ac -0.5
xug gip gin ogp ogn cfg vbp vpc vcm vbn vdd 0 gm
xcg ogp ogn vcm cfg vbn vdd 0 cmfb
vhgp ogp cmc 0
vhgn ogn cmc 0

.control
* saturation margins (Vds - Vdsat) of the input devices and of the OTA's devices in lane 16
save all @n.x16.xrep.xunit1.xm1.nsg13_lv_nmos[vsat] @n.x16.xrep.xunit1.xm2.nsg13_lv_nmos[vsat]
+ @n.x16.xrep.xota.xm1.nsg13_lv_nmos[vsat] @n.x16.xrep.xota.xm2.nsg13_lv_nmos[vsat]
+ @n.x16.xrep.xota.xm3.nsg13_lv_nmos[vsat] @n.x16.xrep.xota.xm4.nsg13_lv_pmos[vsat]
+ @n.x16.xrep.xota.xm5.nsg13_lv_pmos[vsat] @n.x16.xrep.xota.xm6.nsg13_lv_pmos[vsat]
+ @n.x16.xrep.xota.xm7.nsg13_lv_pmos[vsat] @n.x16.xrep.xota.xm8.nsg13_lv_nmos[vsat]
+ @n.x16.xrep.xota.xm9.nsg13_lv_nmos[vsat]
+ @n.x16.xrep.xunit1.xm9.nsg13_lv_nmos[vsat] @n.x16.xrep.xunit1.xm10.nsg13_lv_nmos[vsat]
+ @n.x16.xrep.xunit1.xm3.nsg13_lv_nmos[vsat] @n.x16.xrep.xunit1.xm4.nsg13_lv_nmos[vsat]

op
strcmp fresh "$curplot" "op1"
if $fresh ne 0
  echo Error: operating point failed
  quit
end
let vcm_mv = v(vcm)*1e3
print vcm_mv

* array capacitance and a filter unit's G
set before = "$curplot"
ac lin 1 1meg 1meg
strcmp unchanged "$curplot" "$before"
if $unchanged eq 0
  echo Error: AC analysis failed
  quit
end
let w = 2*pi*1meg
let c_0 = imag(i(vgp0))/w
let c_mid = imag(i(vgpm))/w
let c_16 = imag(i(vgp16))/w
let c_31 = imag(i(vgp31))/w
let g = real(i(vhgp) - i(vhgn))
set keep_c0 = "$&c_0"
set keep_cmid = "$&c_mid"
set keep_c16 = "$&c_16"
set keep_c31 = "$&c_31"
set keep_g = "$&g"
let c0_pf = c_0*1e12
let cmid_pf = c_mid*1e12
let c16_pf = c_16*1e12
let c31_pf = c_31*1e12
let g_us = g*1e6
print c0_pf cmid_pf c16_pf c31_pf g_us

set before = "$curplot"
tran 0.1n 1.35u
strcmp unchanged "$curplot" "$before"
if $unchanged eq 0
  echo Error: transient failed
  quit
end
let d0 = v(x0.outp) - v(x0.outn)
let dmid = v(xmid.outp) - v(xmid.outn)
let d16 = v(x16.outp) - v(x16.outn)
let d31 = v(x31.outp) - v(x31.outn)
let in16 = v(x16.xrep.tapp) - v(x16.xrep.tapn)
meas tran vin_16 avg in16 from=1.01u to=1.09u
let insmall = v(xsmall.xrep.tapp) - v(xsmall.xrep.tapn)
meas tran vin_small avg insmall from=1.01u to=1.09u
let dsmall = v(xsmall.outp) - v(xsmall.outn)
meas tran held_small find dsmall at=1.14u
meas tran held_0 find d0 at=1.14u
meas tran held_mid find dmid at=1.14u
meas tran held_16 find d16 at=1.14u
meas tran held_31 find d31 at=1.14u
let d16s = v(x16s.outp) - v(x16s.outn)
meas tran held_16s find d16s at=1.14u
meas tran end_16 find d16 at=1.1u
meas tran left_16 find d16 at=1.3u
meas tran early_16 find d16 at=1.13u
let cm16 = (v(x16.outp) + v(x16.outn))/2 - v(x16.xrep.ctr)
meas tran cm_16 find cm16 at=1.14u
let ota_cm_mv = cm_16*1e3
let last10ns_uv = (held_16 - early_16)*1e6

* ramp at the decision over G T V / C
let ratio_0 = held_0*$keep_c0/($keep_g*100n*vin_16)
let ratio_mid = held_mid*$keep_cmid/($keep_g*100n*vin_16)
let ratio_16 = held_16*$keep_c16/($keep_g*100n*vin_16)
let ratio_31 = held_31*$keep_c31/($keep_g*100n*vin_16)
let ratio_small = held_small*$keep_c16/($keep_g*100n*vin_small)
let large_over_small = ratio_16/ratio_small
let ramp16_mv = held_16*1e3
let swap_sum_mv = (held_16 + held_16s)*1e3
let settle16_mv = (held_16 - end_16)*1e3
let reset16_uv = left_16*1e6
let vin_mv = vin_16*1e3
print ratio_0 ratio_mid ratio_16 ratio_31 ratio_small large_over_small ramp16_mv swap_sum_mv settle16_mv last10ns_uv reset16_uv vin_mv ota_cm_mv

* margins: input devices over the ramp, OTA devices at the decision
meas tran in_rise_margin min @n.x16.xrep.xunit1.xm1.nsg13_lv_nmos[vsat] from=1.005u to=1.099u
meas tran in_fall_margin min @n.x16.xrep.xunit1.xm2.nsg13_lv_nmos[vsat] from=1.005u to=1.099u
meas tran cas_rise_margin min @n.x16.xrep.xunit1.xm9.nsg13_lv_nmos[vsat] from=1.005u to=1.099u
meas tran cas_fall_margin min @n.x16.xrep.xunit1.xm10.nsg13_lv_nmos[vsat] from=1.005u to=1.099u
meas tran sink_rise_margin min @n.x16.xrep.xunit1.xm3.nsg13_lv_nmos[vsat] from=1.005u to=1.099u
meas tran sink_fall_margin min @n.x16.xrep.xunit1.xm4.nsg13_lv_nmos[vsat] from=1.005u to=1.099u
meas tran ota_in_p find @n.x16.xrep.xota.xm1.nsg13_lv_nmos[vsat] at=1.14u
meas tran ota_in_n find @n.x16.xrep.xota.xm2.nsg13_lv_nmos[vsat] at=1.14u
meas tran ota_tail find @n.x16.xrep.xota.xm3.nsg13_lv_nmos[vsat] at=1.14u
meas tran ota_load_p find @n.x16.xrep.xota.xm4.nsg13_lv_pmos[vsat] at=1.14u
meas tran ota_load_n find @n.x16.xrep.xota.xm5.nsg13_lv_pmos[vsat] at=1.14u
meas tran ota_src_p find @n.x16.xrep.xota.xm6.nsg13_lv_pmos[vsat] at=1.14u
meas tran ota_src_n find @n.x16.xrep.xota.xm7.nsg13_lv_pmos[vsat] at=1.14u
meas tran ota_sink_p find @n.x16.xrep.xota.xm8.nsg13_lv_nmos[vsat] at=1.14u
meas tran ota_sink_n find @n.x16.xrep.xota.xm9.nsg13_lv_nmos[vsat] at=1.14u
let in_margin_mv = min(in_rise_margin, in_fall_margin)*1e3
let cascode_margin_mv = min(cas_rise_margin, cas_fall_margin)*1e3
let sink_margin_mv = min(sink_rise_margin, sink_fall_margin)*1e3
let ota_out_margin_mv = min(min(ota_src_p, ota_src_n), min(ota_sink_p, ota_sink_n))*1e3
let ota_first_margin_mv = min(min(min(ota_in_p, ota_in_n), min(ota_load_p, ota_load_n)), ota_tail)*1e3
print in_margin_mv cascode_margin_mv sink_margin_mv ota_out_margin_mv ota_first_margin_mv
.endc
