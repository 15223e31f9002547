# abide-hold build

IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/abide_hold.toml
CORE_CONFIG := signoff/ota.toml
SAMPLER_CONFIG := signoff/sampler.toml
UNMARKED_CONFIG := signoff/ota_unmarked.toml
MACRO_CONFIG := signoff/macro.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

RTL_DIR := build/rtl
SEQUENCER := $(RTL_DIR)/abide_hold_sequencer.vvp
CORE_GDS := build/layout/ota.gds
SAMPLER_GDS := build/layout/sampler.gds
UNMARKED_GDS := build/layout/unmarked/ota.gds
MACRO_GDS := build/layout/abide_hold.gds
MACRO_LEF := build/layout/abide_hold.lef
MACRO_PORTS := vdd inout power vss inout ground ibias input analog vin input analog en input signal \
	track input signal hold input signal trim[5] input signal trim[4] input signal trim[3] input signal \
	trim[2] input signal trim[1] input signal trim[0] input signal vout output analog

.PHONY: all rtl gds views macro_views typ corners core sampler macro test signoff check clean

all: views

# what every simulation needs: the sequencer image and the drawn leaves
views: rtl gds

# the hard macro and its LEF
macro_views: $(MACRO_LEF)

rtl: $(SEQUENCER)

gds: $(CORE_GDS) $(SAMPLER_GDS)

# Icarus image loaded by d_cosim
$(SEQUENCER): rtl/abide_hold_sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s abide_hold_sequencer -o $@ $<

# OTA core layout, drawn by script
$(CORE_GDS): layout/ota.py layout/kit.py layout/rules.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/ota.py $@ doc/ota_layout.png

# sampler and hold capacitor, drawn by script
$(SAMPLER_GDS): layout/sampler.py layout/kit.py layout/rules.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/sampler.py $@

# the OTA without Activ's no-fill marking, for its extraction
$(UNMARKED_GDS): layout/unmarked.py layout/rules.py $(CORE_GDS)
	$(PYTHON_EXE) layout/unmarked.py $(CORE_GDS) $@

# hard macro: the drawn leaves placed and wired, its figures in a log beside it, picture in doc/
$(MACRO_GDS): layout/abide_hold.py layout/kit.py layout/rules.py $(CORE_GDS) $(SAMPLER_GDS)
	$(PYTHON_EXE) layout/abide_hold.py $(CORE_GDS) $(SAMPLER_GDS) $@ doc/macro_layout.png \
		> $(@D)/abide_hold.log 2>&1 || { cat $(@D)/abide_hold.log; exit 1; }
	@cat $(@D)/abide_hold.log

# LEF abstract, written by Magic from the macro's GDS
$(MACRO_LEF): $(MACRO_GDS) layout/lef.tcl
	rm -f $@
	LEF_GDS=$< LEF_CELL=abide_hold LEF_OUT=$@ LEF_PORTS="$(MACRO_PORTS)" magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl \
		> $(@D)/abide_hold.lef.log 2>&1 || { cat $(@D)/abide_hold.lef.log; exit 1; }
	@grep -q "^MACRO abide_hold" $@ || { cat $(@D)/abide_hold.lef.log; echo "no LEF macro in $@"; exit 1; }

# whole circuit at typical, sequencer acting
typ: views
	$(SIGNOFF) sim $(CONFIG) hold --corner tt --samples 0

# every bench at the three corners, nominal devices
CORNERS := tt slow fast
BENCHES := openloop bulk supply cycle hold droop leakage noise psrr supply_step asleep model trim

# A missed row, stretch rows too, makes the target fail after every corner has run.
corners: views
	@mkdir -p build/corners
	@status=0; \
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $$corner --samples 0 \
			--out build/corners/$$corner > build/corners/$$corner.log 2>&1 || status=1; \
		cat build/corners/$$corner.log; \
	done; \
	[ $$status -eq 0 ] || echo "corners: a run failed or a row was missed; see build/corners/*.log"; \
	exit $$status

test: rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# drawn core alone: DRC, LVS, extraction, phase margin, marked and unmarked
core: gds $(UNMARKED_GDS)
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(UNMARKED_CONFIG)

# drawn sampler alone: DRC, LVS, extraction, switch resistance
sampler: gds
	$(SIGNOFF) run $(SAMPLER_CONFIG)

# hard macro: DRC, LVS, extraction, LEF, held error on the whole extracted macro
macro: views macro_views
	$(SIGNOFF) run $(MACRO_CONFIG)

signoff: views macro_views $(UNMARKED_GDS)
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(UNMARKED_CONFIG)
	$(SIGNOFF) run $(SAMPLER_CONFIG)
	$(SIGNOFF) run $(MACRO_CONFIG)
	$(SIGNOFF) run $(CONFIG)

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# Mismatch and crossing runs, outside CI
# Each signoff sim below runs on its own, with at most three ngspice runs at a time.
SIM_CORES ?= 3

MC_DIR := build/mc
MC_TRIM_DIR := $(MC_DIR)/trim
MC_VIN := 0.3,0.38
MC_PLANS := tt:200 slow:30 fast:30

CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_DIR := build/crossings
CROSSING_CORNERS := ss_cold_high ff_hot_low sf fs tt_wcs tt_bcs

.PHONY: mc crossings model logic flow datasheet

# signoff sim judges every row of a bench at the corner that it is given, so the trim run at slow
# and fast misses the row held at tt alone. Its status is not taken; mc.py reads every sample's
# figures and fails on a missing or failed sample.
mc: views
	@rm -rf $(MC_DIR) && mkdir -p $(MC_DIR) $(MC_TRIM_DIR)
	@status=0; \
	for plan in $(MC_PLANS); do \
		corner=$${plan%%:*}; samples=$${plan##*:}; \
		echo "hold at $$corner, $$samples samples"; \
		$(SIGNOFF) sim $(CONFIG) hold --corner $$corner --samples $$samples --at vin=$(MC_VIN) \
			-j $(SIM_CORES) --out $(MC_DIR)/$$corner > $(MC_DIR)/$$corner.log 2>&1 || status=1; \
		cat $(MC_DIR)/$$corner.log; \
		echo "trim at $$corner, $$samples samples"; \
		$(SIGNOFF) sim $(CONFIG) trim --corner $$corner --samples $$samples \
			-j $(SIM_CORES) --out $(MC_TRIM_DIR)/$$corner > $(MC_TRIM_DIR)/$$corner.log 2>&1 || true; \
		cat $(MC_TRIM_DIR)/$$corner.log; \
	done; \
	$(PYTHON) benches/mc.py $(MC_DIR) $(MC_DIR)/summary.md --vin $(MC_VIN) --trim $(MC_TRIM_DIR) $(MC_PLANS) || status=1; \
	exit $$status

# The supply rows keep their own input (0.34 V), so supply and openloop run apart from cycle.
crossings: views
	@rm -rf $(CROSSINGS_DIR) && mkdir -p $(CROSSINGS_DIR)
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
		echo "openloop and supply at $$corner"; \
		$(SIGNOFF) sim $(CROSSINGS_CONFIG) openloop supply --corner $$corner --samples 0 -j $(SIM_CORES) \
			--out $(CROSSINGS_DIR)/$$corner/openloop_supply > $(CROSSINGS_DIR)/$$corner.openloop_supply.log 2>&1 || status=1; \
		cat $(CROSSINGS_DIR)/$$corner.openloop_supply.log; \
		echo "cycle at $$corner"; \
		$(SIGNOFF) sim $(CROSSINGS_CONFIG) cycle --corner $$corner --samples 0 --at vin=0.3,0.38 -j $(SIM_CORES) \
			--out $(CROSSINGS_DIR)/$$corner/cycle > $(CROSSINGS_DIR)/$$corner.cycle.log 2>&1 || status=1; \
		cat $(CROSSINGS_DIR)/$$corner.cycle.log; \
	done; \
	[ $$status -eq 0 ] || echo "crossings: a run failed or a row was missed; see $(CROSSINGS_DIR)/*.log"; \
	exit $$status

# Model bench at tt, then a transfer in 1 mV steps and 1,000 conversions on the model that it
# characterised, recorded in $(MODEL_DIR)/record/summary.txt
MODEL_DIR := build/model

model: views
	@rm -rf $(MODEL_DIR) && mkdir -p $(MODEL_DIR)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(MODEL_DIR)/sim
	$(PYTHON) model/record.py $(MODEL_DIR)/sim/spec/model/tt $(MODEL_DIR)/record

# sequencer bench around the model in Verilator and the reset test in Icarus
logic:
	bash logic/run.sh build/logic

# sequencer through the stock ORFS flow, slack at the slow and fast Liberty corners
flow:
	bash flow/run.sh build/flow
	$(PYTHON) flow/figures.py build/flow

# datasheet from the last sign-off, make mc, make model and make corners; runs no simulation
datasheet:
	$(PYTHON) doc/datasheet.py --corners build/corners
