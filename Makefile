# ottgmc build and check targets

PYTHON   ?= .venv/bin/python
IVERILOG ?= iverilog
VVP      ?= vvp

BUILD := build

.PHONY: all test pytest logic logic-test logic-gate-test arrays filter signoff layout layout-png

all: logic

# Python environment with the packages the project imports
VENV := .venv/installed

$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $(VENV)

# The README's test command: Python measurement tests, the logic bench on RTL and on gates, and the logic netlist build.
test: pytest logic-test logic logic-gate-test

pytest: $(VENV)
	$(PYTHON) -m pytest -q tests

# Generated capacitor arrays
arrays:
	$(PYTHON) scripts/cap_arrays.py
	$(PYTHON) scripts/node_values.py
	$(PYTHON) scripts/replica_array.py

# Main job: the whole filter at typical, calibration and the four-mode response
filter: $(VENV) logic layout
	signoff sim signoff/ottgmc.toml calibrate --corner typical

# Whole sign-off, as CI runs it
signoff: $(VENV) logic layout
	for config in signoff/ottgmc.toml signoff/integrator_b1.toml; do signoff run $$config || exit 1; done

# Drawn integrator b1

KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

B1_CELLS  := spice/integrator_b1.spice spice/gm.spice spice/cmfb.spice spice/cap_array.spice
B1_GDS    := $(BUILD)/gds/integrator_b1.gds
B1_LVS    := $(BUILD)/lvs/integrator_b1.spice

layout: $(B1_GDS) $(B1_LVS)

$(B1_GDS): scripts/layout_b1.py $(wildcard spice/*.spice)
	$(KLAYOUT) -zz -r scripts/layout_b1.py

# The drawn cell is compared with its subcells less their estimated wire loads, which the extraction
# replaces. The undrawn nodes keep them, since they use the same subcells.
$(B1_LVS): $(B1_CELLS)
	mkdir -p $(@D)
	grep -hv ' cparasitic ' $(B1_CELLS) > $@

layout-png: doc/integrator_b1_layout.png

doc/integrator_b1_layout.png: $(B1_GDS) scripts/layout_png.py
	$(KLAYOUT) -zz -rd gds=$(B1_GDS) -rd png=$@ -r scripts/layout_png.py

# Calibration logic

LOGIC_RTL     := rtl/ottgmc_cal.sv
LOGIC_BENCH   := tests/logic/tb_ottgmc_cal.sv
LOGIC_NETLIST := $(BUILD)/logic/ottgmc_cal.spice
LOGIC_GATES   := $(BUILD)/logic/ottgmc_cal.v
STDCELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

LOGIC_DIGITAL := $(BUILD)/logic/ottgmc_cal_digital.spice

logic: $(LOGIC_NETLIST) $(LOGIC_DIGITAL)

$(LOGIC_NETLIST) $(LOGIC_GATES) &: $(LOGIC_RTL) scripts/logic_netlist.py $(VENV)
	$(PYTHON) scripts/logic_netlist.py --rtl $(LOGIC_RTL) --out $(BUILD)/logic

# the same netlist as digital primitives, for the whole-IP transients
$(LOGIC_DIGITAL): $(LOGIC_NETLIST) scripts/logic_digital.py
	$(PYTHON) scripts/logic_digital.py --json $(BUILD)/logic/ottgmc_cal.json --out $@

# vvp's status is kept through the log, and the summary line must show no failure.
logic-test: $(LOGIC_RTL) $(LOGIC_BENCH)
	mkdir -p $(BUILD)/logic
	$(IVERILOG) -g2012 -o $(BUILD)/logic/tb_ottgmc_cal.vvp $(LOGIC_BENCH) $(LOGIC_RTL)
	$(VVP) -n $(BUILD)/logic/tb_ottgmc_cal.vvp > $(BUILD)/logic/tb_ottgmc_cal.log; \
	  status=$$?; cat $(BUILD)/logic/tb_ottgmc_cal.log; \
	  [ $$status -eq 0 ] && grep -q '^[0-9][0-9]* passed, 0 failed$$' $(BUILD)/logic/tb_ottgmc_cal.log

# The kit's cell models carry timing checks that Icarus cannot read, so we compile without specify blocks.
logic-gate-test: $(LOGIC_GATES) $(LOGIC_BENCH)
	$(IVERILOG) -g2012 -gno-specify -DGATE_LEVEL -o $(BUILD)/logic/tb_ottgmc_cal_gates.vvp $(LOGIC_BENCH) \
	  $(LOGIC_GATES) $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v
	$(VVP) -n $(BUILD)/logic/tb_ottgmc_cal_gates.vvp > $(BUILD)/logic/tb_ottgmc_cal_gates.log; \
	  status=$$?; cat $(BUILD)/logic/tb_ottgmc_cal_gates.log; \
	  [ $$status -eq 0 ] && grep -q '^[0-9][0-9]* passed, 0 failed$$' $(BUILD)/logic/tb_ottgmc_cal_gates.log

# Design benches of the review findings
# Each run takes one core, so `make -j 2 review-benches` keeps two simulations going. At slow_cold ngspice
# finds most of these operating points only through its transient fallback, so the recipe names each run
# where that happened. The decks hold nothing that such an operating point would leave unsettled.

REVIEW := $(BUILD)/review

REVIEW_CORNERS_buffer_dc    := typical slow_hot slow_cold fast_cold
REVIEW_CORNERS_switch_ron   := typical slow_hot slow_cold fast_cold
REVIEW_CORNERS_replica_ramp := typical slow_cold slow_hot
REVIEW_CORNERS_gm_unit      := typical slow_hot slow_cold fast_cold
REVIEW_AT_buffer_dc         := --at vdd=1.08,1.2,1.32

REVIEW_BENCHES := buffer_dc switch_ron replica_ramp gm_unit
REVIEW_LOGS := $(foreach bench,$(REVIEW_BENCHES),$(foreach corner,$(REVIEW_CORNERS_$(bench)),$(REVIEW)/$(bench)-$(corner).log))

.PHONY: review-benches
review-benches: $(REVIEW_LOGS)

SIM_JOBS ?= 1

# One signoff sim run into $(1)/$(2).log: bench $(3) of signoff/$(4).toml with the arguments $(5). The log
# keeps signoff's summary, each run's figures and a note of any transient operating point, and a failed
# run fails the recipe.
define bench_run
$(1)/$(2).log: bench/$(3).sp signoff/$(4).toml $(wildcard spice/*.spice)
	mkdir -p $(1)
	rm -f $$@
	signoff sim -j $(SIM_JOBS) --out $(1)/$(2) signoff/$(4).toml $(3) $(5) > $$@.part 2>&1 || { cat $$@.part; exit 1; }
	logs=$$$$(ls $(1)/$(2)/spec/$(3)/*/run.log) || exit 1; \
	  for log in $$$$logs; do \
	    echo "$$$$log:" >> $$@.part; grep -E '^[a-z][a-z0-9_]* += ' $$$$log >> $$@.part; \
	    grep -q 'Transient op started' $$$$log && echo "note: transient operating point in $$$$log" >> $$@.part; \
	  done; true
	mv $$@.part $$@
	cat $$@
endef

$(foreach bench,$(REVIEW_BENCHES),$(foreach corner,$(REVIEW_CORNERS_$(bench)),\
  $(eval $(call bench_run,$(REVIEW),$(bench)-$(corner),$(bench),ottgmc,--corner $(corner) $(REVIEW_AT_$(bench))))))

# Crossings: each block's shortest bench, and calibrate, at ff 1.08 V 125 C and ss 1.32 V -40 C
# The passives follow the process corner's (bcs with ff, wcs with ss), so transistors and passives cross too.

CROSS := $(BUILD)/crossings

CROSS_CORNER_ff_hot_low   := fast_cold
CROSS_AT_ff_hot_low       := --at vdd=1.08 --at temp=125
CROSS_CORNER_ss_cold_high := slow_cold
CROSS_AT_ss_cold_high     := --at vdd=1.32

CROSS_CONDITIONS := ff_hot_low ss_cold_high
CROSS_BLOCKS     := gm_unit buffer_dc bias_dc switch_ron replica_ramp comparator_offset startup
CROSS_BLOCK_LOGS := $(foreach bench,$(CROSS_BLOCKS),$(foreach condition,$(CROSS_CONDITIONS),$(CROSS)/$(bench)-$(condition).log)) \
                    $(foreach condition,$(CROSS_CONDITIONS),$(CROSS)/integrator-$(condition).log)
CROSS_CALIBRATE  := $(foreach condition,$(CROSS_CONDITIONS),$(CROSS)/calibrate-$(condition).log)

.PHONY: crossings crossings-blocks
crossings: crossings-blocks $(CROSS_CALIBRATE)
crossings-blocks: $(CROSS_BLOCK_LOGS)
$(CROSS)/integrator-%.log: | layout

$(foreach bench,$(CROSS_BLOCKS) calibrate,$(foreach condition,$(CROSS_CONDITIONS),\
  $(eval $(call bench_run,$(CROSS),$(bench)-$(condition),$(bench),ottgmc,\
    --corner $(CROSS_CORNER_$(condition)) $(CROSS_AT_$(condition))))))
$(foreach condition,$(CROSS_CONDITIONS),\
  $(eval $(call bench_run,$(CROSS),integrator-$(condition),integrator,integrator_b1,\
    --corner $(CROSS_CORNER_$(condition)) $(CROSS_AT_$(condition)))))

# Drift: calibrate at one extreme of supply and temperature, hold the code, sweep the modes at the other
# The drift deck's own parameters drift_vdd and drift_temp set the second condition.

DRIFT := $(BUILD)/drift

DRIFT_AT_ss_cold_low  := --corner slow_cold --at drift_vdd=1.32 --at drift_temp=125
DRIFT_AT_ss_hot_high  := --corner slow_hot --at vdd=1.32 --at drift_vdd=1.08 --at drift_temp=-40
DRIFT_AT_ff_cold_low  := --corner fast_cold --at vdd=1.08 --at drift_vdd=1.32 --at drift_temp=125
DRIFT_AT_ff_hot_high  := --corner fast_cold --at temp=125 --at drift_vdd=1.08 --at drift_temp=-40

DRIFT_RUNS := ss_cold_low ss_hot_high ff_cold_low ff_hot_high

.PHONY: drift
drift: $(foreach run,$(DRIFT_RUNS),$(DRIFT)/drift-$(run).log)
$(foreach run,$(DRIFT_RUNS),$(DRIFT)/drift-$(run).log): | logic layout

$(foreach run,$(DRIFT_RUNS),$(eval $(call bench_run,$(DRIFT),drift-$(run),drift,ottgmc,$(DRIFT_AT_$(run)))))

# Mismatch: 30 calibrate samples at typical, each a whole-IP transient and its AC sweeps
.PHONY: mismatch
mismatch: $(VENV) logic layout
	signoff sim -j 8 --out $(BUILD)/mismatch signoff/ottgmc.toml calibrate --corner typical --samples 30 \
	  > $(BUILD)/mismatch.log 2>&1; status=$$?; cat $(BUILD)/mismatch.log; exit $$status

# Ideal codes: both modes at six forced codes, each corner without mismatch
CODES := $(BUILD)/codes
CODES_CORNERS := typical slow_hot slow_cold fast_cold fast_hot fast_hot_low

.PHONY: codes
codes: $(foreach corner,$(CODES_CORNERS),$(CODES)/codes-$(corner).log)
$(foreach corner,$(CODES_CORNERS),$(CODES)/codes-$(corner).log): | logic layout

$(foreach corner,$(CODES_CORNERS),$(eval $(call bench_run,$(CODES),codes-$(corner),codes,ottgmc,--corner $(corner) --samples 0)))
