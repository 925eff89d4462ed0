# ------------------------------------------------------------------------
# Makefile
# Benches, tests and sign-off of the ECG channel
# ------------------------------------------------------------------------

CONFIG  := signoff/cowbird.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
TEMP    ?=
JOBS    ?= 8
VENV    := build/venv
PYTHON  ?= python3

BENCHES := ac noise loop startup cmrr psrr supply headroom channel window pseudores \
           settle offset recovery trim

AT      := $(if $(TEMP),--at temp=$(TEMP),)
RUN     := $(CORNER)$(if $(TEMP),_$(TEMP)C,)
RECORD  := runs/trim_$(RUN).txt

# A failing signoff must fail its recipe, also through tee
SHELL       := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

# The project's virtual environment, where it exists, goes first on PATH,
# because the benches' post lines call a bare python3 that must find NumPy.
ifneq ($(wildcard $(VENV)/bin/python3),)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
endif

.PHONY: tb trim test check signoff pending layout pex budget ecg datasheet

# ---------------------------------------------------------------- benches

# The trim row is specified at 27 C, so a TEMP run leaves trim to a run of
# its own at the row's temperature. Both runs are made before a failure stops make.
tb:
	status=0; \
	signoff sim $(CONFIG) $(if $(TEMP),$(filter-out trim,$(BENCHES)),$(BENCHES)) \
	  --corner $(CORNER) $(AT) -j $(JOBS) --out build/tb/$(RUN) || status=1; \
	$(if $(TEMP),signoff sim $(CONFIG) trim --corner $(CORNER) -j $(JOBS) \
	  --out build/tb/$(CORNER)_trim || status=1;) \
	exit $$status

# A failed run leaves the previous record in place
trim:
	mkdir -p runs
	signoff sim $(CONFIG) trim --corner $(CORNER) $(AT) -j $(JOBS) --out build/trim/$(RUN) \
	  | tee $(RECORD).part || { rm -f $(RECORD).part; exit 1; }
	mv $(RECORD).part $(RECORD)

# ---------------------------------------------------------------- tests and sign-off

test:
	$(PYTHON) -m pytest -q

# Layouts that a configuration reads are drawn first
GDS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/cowbird_*.tcl))

build/gds/%.gds: layout/%.tcl
	$(MAGIC) $<

# Every configuration is run, and the target fails after the last if any failed
signoff: $(GDS)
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

layout:
	$(MAGIC) layout/cowbird_ota.tcl
	signoff run $(OTA_CONFIG) -j $(JOBS)

pex: layout
	signoff extract $(OTA_CONFIG) cowbird_ota
	signoff sim $(OTA_CONFIG) ota_open --corner $(CORNER) $(AT) --out build/pex/ota_open/$(CORNER)
	signoff sim $(CONFIG) ac noise loop --corner $(CORNER) $(AT) -j $(JOBS) --out build/pex/$(CORNER)

# ---------------------------------------------------------------- not built yet

budget:
	@echo "make budget: the error and noise budget report is not written yet (pending: budget)" >&2
	@false

ecg:
	@echo "make ecg: the Verilog-A model is not built yet (pending: model, cowbird:spec:model_noise)" >&2
	@false

datasheet:
	@echo "make datasheet: the datasheet generator is not written yet (pending: datasheet)" >&2
	@false
