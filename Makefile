# ------------------------------------------------------------------------
# Makefile
# Benches, tests and sign-off of the ECG channel
# ------------------------------------------------------------------------

CONFIG  := signoff/cowbird.toml
CORNER  ?= tt
TEMP    ?=
JOBS    ?= 8
PYTHON  ?= python3

BENCHES := ac noise loop startup cmrr psrr supply headroom channel trim window pseudores

AT      := $(if $(TEMP),--at temp=$(TEMP),)

.PHONY: tb trim test check signoff pending layout pex budget ecg datasheet

# ---------------------------------------------------------------- benches

tb:
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) $(AT) -j $(JOBS) --out build/tb/$(CORNER)

trim:
	mkdir -p runs
	signoff sim $(CONFIG) trim --corner $(CORNER) $(AT) -j $(JOBS) --out build/trim/$(CORNER) \
	  | tee runs/trim_$(CORNER).txt

# ---------------------------------------------------------------- tests and sign-off

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

check: test signoff pending

# ---------------------------------------------------------------- not built yet

layout pex:
	@echo "make $@: the OTA core is not drawn yet (pending: cowbird:layout, cowbird:spec:gain and noise on the extracted core)" >&2
	@false

budget:
	@echo "make budget: the error and noise budget report is not written yet (pending: budget)" >&2
	@false

ecg:
	@echo "make ecg: the Verilog-A model is not built yet (pending: model, cowbird:spec:model_noise)" >&2
	@false

datasheet:
	@echo "make datasheet: the datasheet generator is not written yet (pending: datasheet)" >&2
	@false
