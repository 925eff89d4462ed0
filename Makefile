# ------------------------------------------------------------------------
# Makefile
# Benches, tests and sign-off of the ECG channel
# ------------------------------------------------------------------------

CONFIG  := signoff/cowbird.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
TEMP    ?=
JOBS    ?= $(shell nproc)
VENV    := build/venv
PYTHON  ?= python3

BENCHES := ac noise loop startup cmrr psrr supply headroom channel window pseudores \
           settle offset recovery cosim rld_loop rld_dc trim model logic flow

AT      := $(if $(TEMP),--at temp=$(TEMP),)
RUN     := $(CORNER)$(if $(TEMP),_$(TEMP)C,)
RECORD  := runs/trim_$(RUN).txt
LOGIC   := build/rtl/cowbird_control.vvp

# A failing signoff must fail its recipe, also through tee
SHELL       := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

# The project's virtual environment, where it exists, goes first on PATH,
# because the benches' post lines call a bare python3 that must find NumPy.
ifneq ($(wildcard $(VENV)/bin/python3),)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
endif

.PHONY: tb trim test check signoff pending layout pex budget ecg datasheet flow records cost

# ---------------------------------------------------------------- benches

# The trim row is specified at 27 C, so a TEMP run leaves trim to a run of
# its own at the row's temperature. Both runs are made before a failure stops make.
tb: $(LOGIC)
	status=0; \
	signoff sim $(CONFIG) $(if $(TEMP),$(filter-out trim,$(BENCHES)),$(BENCHES)) \
	  --corner $(CORNER) $(AT) -j $(JOBS) --out build/tb/$(RUN) || status=1; \
	$(if $(TEMP),signoff sim $(CONFIG) trim --corner $(CORNER) -j $(JOBS) \
	  --out build/tb/$(CORNER)_trim || status=1;) \
	exit $$status

# A failed run leaves the previous record in place
trim: $(LOGIC)
	mkdir -p runs
	signoff sim $(CONFIG) trim --corner $(CORNER) $(AT) -j $(JOBS) --out build/trim/$(RUN) \
	  | tee $(RECORD).part || { rm -f $(RECORD).part; exit 1; }
	mv $(RECORD).part $(RECORD)

# ---------------------------------------------------------------- logic

# The cosim bench loads the compiled logic into ngspice through d_cosim,
# so every target that runs a bench builds it first.
$(LOGIC): rtl/cowbird_control.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The control logic through the OpenROAD flow, in build/flow/spec/flow/tt
flow:
	signoff sim $(CONFIG) flow --corner tt --out build/flow

# ---------------------------------------------------------------- tests and sign-off

test:
	$(PYTHON) -m pytest -q

# Layouts that a configuration reads are drawn first
GDS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/cowbird_*.tcl))

build/gds/%.gds: layout/%.tcl
	$(MAGIC) $<

# Every configuration is run, and the target fails after the last if any failed
signoff: $(GDS) $(LOGIC)
	status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	exit $$status

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

# The pending list is printed whether or not sign-off passed
check: test
	status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# ---------------------------------------------------------------- layout

# The OTA core: draw it in Magic and sign it off (DRC, LVS, extraction, its
# open-loop row, its planted fault), then run the benches on the extracted core.
OTA_CONFIG := signoff/cowbird_ota.toml
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LOGIC)
	$(MAGIC) layout/cowbird_ota.tcl
	signoff run $(OTA_CONFIG) -j $(JOBS)

pex: layout
	signoff extract $(OTA_CONFIG) cowbird_ota
	signoff sim $(OTA_CONFIG) ota_open --corner $(CORNER) $(AT) --out build/pex/ota_open/$(CORNER)
	signoff sim $(CONFIG) ac noise loop --corner $(CORNER) $(AT) -j $(JOBS) --out build/pex/$(CORNER)

# ---------------------------------------------------------------- reports

RUN_DIR        := build/signoff/cowbird
OTA_RUN_DIR    := build/signoff/cowbird_ota
BUDGET_BENCHES := ac noise cmrr supply startup model
BUDGET_CORNERS := tt ss ff sf fs
ECG_RECORD     := runs/ecg_tt.txt

# The last sign-off run serves where there is one; otherwise the budget's
# own benches are run at every corner first.
budget: $(GDS)
	if [ -f $(RUN_DIR)/spec/values.csv ]; then \
	  $(PYTHON) -m cowbird.budget $(RUN_DIR); \
	else \
	  for corner in $(BUDGET_CORNERS); do \
	    signoff sim $(CONFIG) $(BUDGET_BENCHES) --corner $$corner -j $(JOBS) \
	      --out build/budget/$$corner; \
	  done; \
	  $(PYTHON) -m cowbird.budget $(addprefix build/budget/,$(BUDGET_CORNERS)); \
	fi

datasheet:
	[ -f $(RUN_DIR)/report.json ] || $(MAKE) --no-print-directory signoff
	[ -f $(ECG_RECORD) ] || $(MAKE) --no-print-directory ecg CORNER=tt
	$(PYTHON) -m cowbird.datasheet $(RUN_DIR) $(OTA_RUN_DIR) $(ECG_RECORD)

# The model bench fits this corner's card, then the ECG record runs on the
# model. A failed run leaves the previous record in place.
ecg:
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/ecg/$(CORNER)
	mkdir -p runs
	$(PYTHON) -m cowbird.ecg build/ecg/$(CORNER) $(CORNER) doc/ecg.png \
	  | tee runs/ecg_$(CORNER).txt.part || { rm -f runs/ecg_$(CORNER).txt.part; exit 1; }
	mv runs/ecg_$(CORNER).txt.part runs/ecg_$(CORNER).txt

# Records too long for CI: the five-event recovery record at every corner,
# and the power-up with the signal present over 30 mismatch samples at tt
# beside the amplifier's own offset in each. A failed run leaves the
# previous record in place.
RECORD_CORNERS := tt,ss,ff,sf,fs
comma          := ,

records: $(GDS)
	mkdir -p runs
	{ signoff sim runs/records.toml record --corner $(RECORD_CORNERS) -j $(JOBS) \
	    --out build/records/record && \
	  for corner in $(subst $(comma), ,$(RECORD_CORNERS)); do \
	    grep -H '^event' build/records/record/spec/record/$$corner/post.log; done && \
	  signoff sim runs/records.toml powerup follower --corner tt --samples 30 -j $(JOBS) \
	    --out build/records/mismatch && \
	  $(PYTHON) -m cowbird.recovery compare build/records/mismatch/spec; } \
	  | tee runs/records.txt.part || { rm -f runs/records.txt.part; exit 1; }
	mv runs/records.txt.part runs/records.txt

# CPU time of every bench at every corner, each run on its own, from a clean
# build folder. Mismatch samples run at tt alone, as in sign-off.
COST_DIR := build/cost

cost: $(GDS) $(LOGIC)
	rm -rf $(COST_DIR)
	mkdir -p $(COST_DIR) runs
	for bench in $(BENCHES); do \
	  case $$bench in logic|flow) corners=tt ;; *) corners="$(BUDGET_CORNERS)" ;; esac; \
	  for corner in $$corners; do echo $$bench $$corner; done; \
	done | xargs -P $(JOBS) -n 2 sh -c 'samples=; [ $$1 = tt ] || samples="--samples 0"; \
	  /usr/bin/time -f "%U %S" -o $(COST_DIR)/$$0_$$1.time \
	  signoff sim $(CONFIG) $$0 --corner $$1 $$samples --out $(COST_DIR)/$$0_$$1 > $(COST_DIR)/$$0_$$1.log 2>&1; true'
	/usr/bin/time -f "%U %S" -o $(COST_DIR)/ota.time signoff run $(OTA_CONFIG) -j 1 > $(COST_DIR)/ota.log 2>&1 || true
	$(PYTHON) -m cowbird.cost $(COST_DIR) > runs/ci_cost.txt
	cat runs/ci_cost.txt
