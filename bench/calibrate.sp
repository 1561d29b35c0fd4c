* ottgmc calibration from enable to done, then the four modes at the code it found
.include ../spice/filter.spice
.include ../spice/ottgmc.spice
.include ../build/logic/ottgmc_cal_digital.spice
.include pins.inc

.param vdd=1.2

.include ac_input.inc

.control
.include calibrate_run.control

reset
.include calibrate_ac.control
.endc
