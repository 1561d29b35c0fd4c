* ottgmc calibration at one condition, then the four modes at another with the code held
.include ../spice/filter.spice
.include ../spice/ottgmc.spice
.include ../build/logic/ottgmc_cal_digital.spice
.include pins.inc
.include ac_input.inc

* supply and temperature of the AC sweeps
.param vdd=1.2 drift_vdd=1.32 drift_temp=125
vdriftv driftv 0 {drift_vdd}
vdriftt driftt 0 {drift_temp}

.control
save driftv driftt
.include calibrate_run.control
let drift_v = v(driftv)[length(time) - 1]
let drift_t = v(driftt)[length(time) - 1]
set drift_t_v = $&drift_t
print drift_v drift_t

* reset puts back the netlist's temperature, so the new one is set after it
reset
option temp = $drift_t_v
set supply_v = $&drift_v
alter vdd dc = $&drift_v
.include calibrate_ac.control
.endc
