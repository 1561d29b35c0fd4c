* ottgmc replica supply current, powered down as after done

.param vdd=1.2
vdd vdd 0 {vdd}

* replica on a supply of its own, so its current is read alone
vrep vrep 0 {vdd}

xbias vdd vbn vbp vpc vcm bias_ok vdd 0 bias

* logic outputs as after done: powered down, reset, second search, trial code 64
vhi hi 0 {vdd}

* reference, 0.4 V around vcm through 100 ohm
erp rpsource 0 vcm 0 1
vrp rpsource2 rpsource 0.2
rrp rpsource2 refp 100
ern rnsource 0 vcm 0 1
vrn rnsource rnsource2 0.2
rrn rnsource2 refn 100

xrep refp refn hi 0 hi hi outp outn outp outn up un up un hi 0 0 0 0 0 0 vcm vbn vbp vpc vrep 0 replica
xcwp outp 0 cparasitic c=60f
xcwn outn 0 cparasitic c=60f

.control
op
strcmp fresh "$curplot" "op1"
if $fresh ne 0
  echo Error: operating point failed
  quit
end
let replica_off_ua = -i(vrep)*1e6
let lg_v = v(xrep.xota.lg)
let tc_v = v(xrep.xota.tc)
print replica_off_ua lg_v tc_v
.endc
