* ottgmc unit transconductor: window, trimmed current, G, G/gout, loss and lag at 20 MHz, Cout, noise
* Reads device operating points, so run it with --schematic.

.param vdd=1.2
vdd vdd 0 {vdd}
vlo en 0 {vdd}
xbias en vbn vbp vpc vcm bias_ok vdd 0 bias
.nodeset v(vbn)=0.24 v(vbp)=0.75 v(vpc)=0.55 v(vcm)=0.75

* levels referred to vcm
ecm cm 0 vcm 0 1
vup up cm 50m
vdown down cm -50m

* common-mode loop closed, outputs tied
* This instance gives the window, the trimmed current and the CMFB gates for the held instances below.
xu cm cm op on cf vbp vpc cm vbn vdd 0 gm
xc op on cm cf vbn vdd 0 cmfb
vtie op on 0

* static copies at the swing, for their CMFB gates
xus cm cm sp sn cfs vbp vpc cm vbn vdd 0 gm
xcs sp sn cm cfs vbn vdd 0 cmfb
vsp sp up 0
vsn sn down 0
ecf0 cf0 0 cf 0 1
ecfs cf50 0 cfs 0 1

* G, outputs held at vcm
vgp gip cm dc 0 ac 0.5
vgn gin cm dc 0 ac -0.5
xug gip gin ogp ogn cf0 vbp vpc cm vbn vdd 0 gm
vhgp ogp cm 0
vhgn ogn cm 0

* gout at vcm, outputs in antiphase
xuo cm cm oop oon cf0 vbp vpc cm vbn vdd 0 gm
vhop oop cm dc 0 ac 0.5
vhon oon cm dc 0 ac -0.5

* G at the swing, outp at vcm + 50 mV and outn at vcm - 50 mV
vsgp sgp cm dc 0 ac 0.5
vsgn sgn cm dc 0 ac -0.5
xusg sgp sgn sgop sgon cf50 vbp vpc cm vbn vdd 0 gm
vhsgp sgop up 0
vhsgn sgon down 0

* gout of each side at the swing, one side driven at a time
xuh cm cm ohp ohn cf50 vbp vpc cm vbn vdd 0 gm
vhhp ohp up dc 0 ac 1
vhhn ohn down 0
xul cm cm olp oln cf50 vbp vpc cm vbn vdd 0 gm
vhlp olp up 0
vhln oln down dc 0 ac 1

* integrators on the 20 MHz unit capacitor, outputs held at DC only
* The inductors hold each output's DC level and are open at 20 MHz, so the capacitor alone loads it.
vip iip cm dc 0 ac 0.5
vin iin cm dc 0 ac -0.5
xui iip iin oip oin cf0 vbp vpc cm vbn vdd 0 gm
lip oip cm 1k
lin oin cm 1k
cip oip 0 1.19p
cin oin 0 1.19p
xuj iip iin ojp ojn cf50 vbp vpc cm vbn vdd 0 gm
ljp ojp up 1k
ljn ojn down 1k
cjp ojp 0 1.19p
cjn ojn 0 1.19p

* input noise, outputs on noiseless loads
vnz nzp cm dc 0 ac 1
xun nzp cm nop non cf0 vbp vpc cm vbn vdd 0 gm
rnp nop cm 10k noisy=0
rnn non cm 10k noisy=0

.control
op
strcmp fresh "$curplot" "op1"
if $fresh ne 0
  echo Error: operating point failed
  quit
end

* window, outputs at their CMFB level
let vcm_mv = v(vcm)*1e3
let out_cm_mv = (v(op) - v(vcm))*1e3
let vn_mv = (v(cm) - v(xu.sp) + @n.xu.xm3.nsg13_lv_nmos[vdss] + 0.045)*1e3
let vp_mv = (v(xu.pp) - @n.xu.xm11.nsg13_lv_pmos[vdss] - 0.05)*1e3
let margin_n_mv = vcm_mv - vn_mv
let margin_p_mv = vp_mv - v(op)*1e3
let source_edge_mv = (v(vdd) - v(xu.pp) - @n.xu.xm5.nsg13_lv_pmos[vdss])*1e3
let input_edge_mv = (@n.xu.xm1.nsg13_lv_nmos[vds] - @n.xu.xm1.nsg13_lv_nmos[vdss])*1e3
let i_sink_ua = @n.xu.xm3.nsg13_lv_nmos[ids]*1e6
let i_fixed_ua = @n.xu.xm5.nsg13_lv_pmos[ids]*1e6
let i_trim_ua = @n.xu.xm7.nsg13_lv_pmos[ids]*1e6
let trim_share_pct = 100*i_trim_ua/(i_trim_ua + i_fixed_ua)
let i_trim_swing_ua = @n.xus.xm7.nsg13_lv_pmos[ids]*1e6
let vcmfb_mv = v(cf)*1e3
let vbp_mv = v(vbp)*1e3
let idd_unit_ua = 2*(i_fixed_ua + i_trim_ua)
print vcm_mv out_cm_mv vn_mv vp_mv margin_n_mv margin_p_mv source_edge_mv input_edge_mv
print i_sink_ua i_fixed_ua i_trim_ua trim_share_pct i_trim_swing_ua vcmfb_mv vbp_mv idd_unit_ua

* G and gout at 1 kHz
set before = "$curplot"
ac lin 1 1k 1k
strcmp unchanged "$curplot" "$before"
if $unchanged eq 0
  echo Error: ac analysis failed
  quit
end
let g = real(i(vhgp) - i(vhgn))
let gout = -real(i(vhop) - i(vhon))
let g_hi = 2*real(i(vhsgp))
let g_lo = -2*real(i(vhsgn))
let gout_hi = -real(i(vhhp))
let gout_lo = -real(i(vhln))
let g_us = g*1e6
let g_gout = g/gout
let g_gout_hi = g_hi/gout_hi
let g_gout_lo = g_lo/gout_lo
let loss_deg = 180/pi*atan(gout/g)
let loss_hi_deg = 180/pi*atan(gout_hi/g_hi)
let loss_lo_deg = 180/pi*atan(gout_lo/g_lo)
set keep_loss = "$&loss_deg"
set keep_loss_hi = "$&loss_hi_deg"
set keep_loss_lo = "$&loss_lo_deg"
print g_us g_gout g_gout_hi g_gout_lo loss_deg loss_hi_deg loss_lo_deg

* integrator phase and output capacitance at 20 MHz
set before = "$curplot"
ac lin 1 20meg 20meg
strcmp unchanged "$curplot" "$before"
if $unchanged eq 0
  echo Error: ac analysis failed
  quit
end
let h = v(oip) - v(oin)
let h_swing = v(ojp) - v(ojn)
let int_gain = mag(h)
let net_deg = 180/pi*cph(h) + 90
let net_swing_deg = 180/pi*cph(h_swing) + 90
let lag_deg = $keep_loss - net_deg
let lag_hi_deg = $keep_loss_hi - net_swing_deg
let lag_lo_deg = $keep_loss_lo - net_swing_deg
let cout_ff = -imag(i(vhop) - i(vhon))/(2*pi*20e6)*1e15
let cout_hi_ff = -imag(i(vhhp))/(2*pi*20e6)*1e15
print int_gain net_deg net_swing_deg lag_deg lag_hi_deg lag_lo_deg cout_ff cout_hi_ff

* input-referred noise at 1 and 10 MHz
set before = "$curplot"
noise v(nop,non) vnz dec 1 1meg 10meg
strcmp unchanged "$curplot" "$before"
if $unchanged eq 0
  echo Error: noise analysis failed
  quit
end
setplot previous
let noise_1m_nv = inoise_spectrum[0]*1e9
let noise_10m_nv = inoise_spectrum[1]*1e9
print noise_1m_nv noise_10m_nv
.endc
