* ottgmc switch on-resistance at vcm: coupling-array PMOS and the replica's transmission gates

.param vdd=1.2
vdd vdd 0 {vdd}
xbias vdd vbn vcm bias_ok vdd 0 bias
.nodeset v(vbn)=0.38 v(vcm)=0.68

* every switch sits between vcm+0.5 mV and vcm-0.5 mV
ehi hi 0 vcm 0 1
vhi a hi 0.5m
vlo b lo 0.5m
elo b 0 vcm 0 1

* coupling-array switch of 10 um, 2 fingers, as generated
vcx10 a cx10 0
xcx10 cx10 0 lo vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=2.2p as=2.2p pd=11u ps=11u

* the largest switch of groups A, B and D in each coupling array, as generated
.param cua=0.2494p cub=0.5113p
.param wa4a={max(1u,107u*(0.6*1*cua*16/31)/1p)} wbfa={max(1u,54u*(0.7*cua)/1p)} wdfa={max(1u,54u*(2.8*cua)/1p)}
.param wa4b={max(1u,107u*(0.6*1*cub*16/31)/1p)} wbfb={max(1u,54u*(0.7*cub)/1p)} wdfb={max(1u,54u*(2.8*cub)/1p)}
va4a a sa4a 0
xa4a sa4a 0 lo vdd sg13_lv_pmos w={wa4a} l=0.13u ng={ceil(wa4a/5u)} ad={wa4a*0.22u} as={wa4a*0.22u} pd={wa4a+ceil(wa4a/5u)*0.5u} ps={wa4a+ceil(wa4a/5u)*0.5u}
vbfa a sbfa 0
xbfa sbfa 0 lo vdd sg13_lv_pmos w={wbfa} l=0.13u ng={ceil(wbfa/5u)} ad={wbfa*0.22u} as={wbfa*0.22u} pd={wbfa+ceil(wbfa/5u)*0.5u} ps={wbfa+ceil(wbfa/5u)*0.5u}
vdfa a sdfa 0
xdfa sdfa 0 lo vdd sg13_lv_pmos w={wdfa} l=0.13u ng={ceil(wdfa/5u)} ad={wdfa*0.22u} as={wdfa*0.22u} pd={wdfa+ceil(wdfa/5u)*0.5u} ps={wdfa+ceil(wdfa/5u)*0.5u}
va4b a sa4b 0
xa4b sa4b 0 lo vdd sg13_lv_pmos w={wa4b} l=0.13u ng={ceil(wa4b/5u)} ad={wa4b*0.22u} as={wa4b*0.22u} pd={wa4b+ceil(wa4b/5u)*0.5u} ps={wa4b+ceil(wa4b/5u)*0.5u}
vbfb a sbfb 0
xbfb sbfb 0 lo vdd sg13_lv_pmos w={wbfb} l=0.13u ng={ceil(wbfb/5u)} ad={wbfb*0.22u} as={wbfb*0.22u} pd={wbfb+ceil(wbfb/5u)*0.5u} ps={wbfb+ceil(wbfb/5u)*0.5u}
vdfb a sdfb 0
xdfb sdfb 0 lo vdd sg13_lv_pmos w={wdfb} l=0.13u ng={ceil(wdfb/5u)} ad={wdfb*0.22u} as={wdfb*0.22u} pd={wdfb+ceil(wdfb/5u)*0.5u} ps={wdfb+ceil(wdfb/5u)*0.5u}

* a 1 pF cap_cmim, sized as the arrays size theirs, for the corner's capacitance
vcref cref 0 dc 0 ac 1
xcref cref 0 cap_cmim w={(sqrt(0.0256+6*1p*1e15)-0.16)/3*1e-6} l={(sqrt(0.0256+6*1p*1e15)-0.16)/3*1e-6}

* replica input gate, as drawn
vin a sin 0
xinn sin vdd lo 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinp sin 0 lo vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* replica reset gate, as drawn
vrst a srst 0
xrstn srst vdd lo 0 sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xrstp srst 0 lo vdd sg13_lv_pmos w=30u l=0.13u ng=6 ad=5.7p as=7.2p pd=32.3u ps=42.9u

.control
* the corner's capacitance, for each branch's R C
ac lin 1 1meg 1meg
let cap_scale = abs(imag(i(vcref)))/(2*pi*1meg*1p)
print cap_scale
set keep_scale = "$&cap_scale"

op
let vcm_mv = v(vcm)*1e3
let cx_ron10_ohm = 1m/i(vcx10)
let in_ron_ohm = 1m/i(vin)
let in_ron10_ohm = in_ron_ohm*(2 + 4)/10
let rst_ron_ohm = 1m/i(vrst)
let rst_ron10_ohm = rst_ron_ohm*(10 + 30)/10
print vcm_mv cx_ron10_ohm in_ron_ohm in_ron10_ohm rst_ron_ohm rst_ron10_ohm

* each branch's R C against 1/w of the mode where its group joins
let cxa_a4_ohm = 1m/i(va4a)
let cxa_bf_ohm = 1m/i(vbfa)
let cxa_df_ohm = 1m/i(vdfa)
let cxb_a4_ohm = 1m/i(va4b)
let cxb_bf_ohm = 1m/i(vbfb)
let cxb_df_ohm = 1m/i(vdfb)
let cxa_a4_rc_pct = 100*cxa_a4_ohm*(0.6*0.2494p*16/31)*$keep_scale*2*pi*20meg
let cxa_bf_rc_pct = 100*cxa_bf_ohm*(0.7*0.2494p)*$keep_scale*2*pi*10meg
let cxa_df_rc_pct = 100*cxa_df_ohm*(2.8*0.2494p)*$keep_scale*2*pi*2.5meg
let cxb_a4_rc_pct = 100*cxb_a4_ohm*(0.6*0.5113p*16/31)*$keep_scale*2*pi*20meg
let cxb_bf_rc_pct = 100*cxb_bf_ohm*(0.7*0.5113p)*$keep_scale*2*pi*10meg
let cxb_df_rc_pct = 100*cxb_df_ohm*(2.8*0.5113p)*$keep_scale*2*pi*2.5meg
print cxa_a4_ohm cxa_a4_rc_pct cxa_bf_ohm cxa_bf_rc_pct cxa_df_ohm cxa_df_rc_pct
print cxb_a4_ohm cxb_a4_rc_pct cxb_bf_ohm cxb_bf_rc_pct cxb_df_ohm cxb_df_rc_pct

* The reset gate shorts the two sides, so it sees half of one side's array, at code 31 the largest.
let rst_rc_pct = 100*rst_ron_ohm*(8*1.0691p*1.3 - 0.34p)/2*$keep_scale*2*pi*2.5meg
print rst_rc_pct
.endc
