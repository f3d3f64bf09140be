# orgel-skew build and simulation targets

PYTHON ?= $(CURDIR)/build/venv/bin/python
export PYTHONPATH := $(CURDIR)
VENV := build/venv/.installed
CONFIG := signoff/orgel_skew.toml
SEED ?= 7
CORNERS := typical slow_cold slow_hot fast_cold
OTHER_CORNERS := slow_cold slow_hot fast_cold

.PHONY: all venv rtl tables run typical corners mc test signoff extracted layout crossings calibrate datasheet clean

all: rtl

venv: $(VENV)

$(VENV): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $@

rtl:
	$(MAKE) -C rtl

tables: $(VENV)
	$(PYTHON) -m orgel.tables

# one bench at one corner with plain ngspice: make run BENCH=adc CORNER=typical [SEED=n]
define plain_run
	$(PYTHON) -m orgel.corner benches/$(1).sp $(2) build/run/$(1)/$(2)$(if $(3),_seed$(3)) $(if $(3),--seed $(3)) \
	    --netlist delay_pair=$(EXTRACTED) > /dev/null
	cd build/run/$(1)/$(2)$(if $(3),_seed$(3)) && SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	grep -E '^[a-z_0-9]+ = ' build/run/$(1)/$(2)$(if $(3),_seed$(3))/run.log || true
endef

BENCH ?= adc
CORNER ?= typical

run: extracted rtl
	$(call plain_run,$(BENCH),$(CORNER))

typical: extracted rtl
	$(call plain_run,adc,typical)
	$(PYTHON) -m orgel.linearity build/run/adc/typical/adc_edges.txt

corners: extracted rtl
	for corner in $(CORNERS); do \
	    $(MAKE) --no-print-directory run BENCH=delay_line CORNER=$$corner && \
	    (cd build/run/delay_line/$$corner && $(PYTHON) -m orgel.delay) || exit 1; \
	done
	for corner in $(OTHER_CORNERS); do \
	    $(MAKE) --no-print-directory run BENCH=adc CORNER=$$corner && \
	    $(PYTHON) -m orgel.linearity build/run/adc/$$corner/adc_edges.txt || exit 1; \
	done

mc: extracted
	$(call plain_run,skew_mc,slow_cold,$(SEED))
	$(call plain_run,offset_mc,typical,$(SEED))

test: $(VENV) rtl
	$(PYTHON) -m pytest -q tests

signoff: extracted rtl
	status=0; for config in signoff/delay_pair.toml $(CONFIG); do \
	    PATH=$(abspath build/venv/bin):$$PATH signoff run $$config || status=1; \
	done; exit $$status

# the drawn pair: GDS, Magic extraction and its merged netlist, which the ADC's benches simulate
EXTRACTED := build/extracted/delay_pair_merged.spice

extracted: $(VENV)
	$(PYTHON) layout/delay_pair.py
	PATH=$(abspath build/venv/bin):$$PATH signoff extract signoff/delay_pair.toml delay_pair > build/extracted.log
	$(PYTHON) layout/merge_parallel.py build/extracted/delay_pair.spice $(EXTRACTED)

layout: extracted
	PATH=$(abspath build/venv/bin):$$PATH signoff run signoff/delay_pair.toml
	for corner in $(CORNERS); do \
	    PATH=$(abspath build/venv/bin):$$PATH signoff sim $(CONFIG) delay_line --corner $$corner || exit 1; \
	done

# crossings of the specification's ranges, each block's shortest bench once, outside CI
CROSSINGS := slow_cold_high fast_hot_low slow_passives_fast fast_passives_slow
CROSSING_BENCHES := receiver_startup delay_pair skew_mc sampler_cdac comparator logic_cosim

crossings: extracted rtl
	for crossing in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo "$$bench $$crossing"; \
	done; done | xargs -P 4 -n 2 sh -c '\
	    folder=build/run/$$0/$$1; \
	    $(PYTHON) -m orgel.corner benches/$$0.sp $$1 $$folder --netlist delay_pair=$(EXTRACTED) > /dev/null && \
	    cd $$folder && SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1; \
	    status=$$?; echo "$$0 $$1 exit $$status"; grep -E "^[a-z_0-9]+ = " run.log; exit $$status'

# the model with skew calibration on one mismatch draw: make calibrate RANGE=wide FIN=24.4e6 [CORNER=..] [SEED=..]
# Seed 15 gave the largest clock-path skew of skew_mc's 60 draws at slow_cold.
RANGE ?= wide
FIN ?= 24.4e6
CALIBRATE_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),slow_cold)
CALIBRATE_SEED := $(if $(filter command line environment,$(origin SEED)),$(SEED),15)
CALIBRATE_RUN := build/calibrate/$(CALIBRATE_CORNER)_seed$(CALIBRATE_SEED)

# PARAMETERS=FILE calibrates a parameter file that a model_mc run already wrote, with no new runs.
ifdef PARAMETERS
calibrate: $(VENV)
	$(PYTHON) -m orgel.calibrate $(PARAMETERS) --range $(RANGE) --fin $(FIN)
else
calibrate: $(CALIBRATE_RUN)/parameters.json
	$(PYTHON) -m orgel.calibrate $< --range $(RANGE) --fin $(FIN)
endif

# the draw's block runs, both ranges, kept for the other RANGE
$(CALIBRATE_RUN)/parameters.json: orgel/parameters.py $(wildcard benches/model_*.sp) $(wildcard spice/*.sp) \
        layout/delay_pair.py | extracted
	$(PYTHON) -m orgel.parameters draw --corner $(CALIBRATE_CORNER) --seed $(CALIBRATE_SEED) --ranges wide,fine \
	    --folder $(CALIBRATE_RUN) --out $@

# doc/datasheet.md and its plots from the last sign-off run and the model
datasheet: $(VENV)
	$(PYTHON) -m orgel.datasheet

clean:
	rm -rf build/run build/tables build/signoff build/calibrate
