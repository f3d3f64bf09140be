# orgel-skew build and simulation targets

PYTHON ?= $(CURDIR)/build/venv/bin/python
export PYTHONPATH := $(CURDIR)
VENV := build/venv/.installed
CONFIG := signoff/orgel_skew.toml
SEED ?= 7
CORNERS := typical slow_cold slow_hot fast_cold
OTHER_CORNERS := slow_cold slow_hot fast_cold

.PHONY: all venv rtl tables run typical corners mc test signoff clean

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
	$(PYTHON) -m orgel.corner benches/$(1).sp $(2) build/run/$(1)/$(2)$(if $(3),_seed$(3)) $(if $(3),--seed $(3)) > /dev/null
	cd build/run/$(1)/$(2)$(if $(3),_seed$(3)) && SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	grep -E '^[a-z_0-9]+ = ' build/run/$(1)/$(2)$(if $(3),_seed$(3))/run.log || true
endef

BENCH ?= adc
CORNER ?= typical

run: $(VENV) rtl
	$(call plain_run,$(BENCH),$(CORNER))

typical: $(VENV) rtl
	$(call plain_run,adc,typical)
	$(PYTHON) -m orgel.linearity build/run/adc/typical/adc_edges.txt

corners: $(VENV) rtl
	for corner in $(CORNERS); do \
	    $(MAKE) --no-print-directory run BENCH=delay_line CORNER=$$corner && \
	    (cd build/run/delay_line/$$corner && $(PYTHON) -m orgel.delay) || exit 1; \
	done
	for corner in $(OTHER_CORNERS); do \
	    $(MAKE) --no-print-directory run BENCH=adc CORNER=$$corner && \
	    $(PYTHON) -m orgel.linearity build/run/adc/$$corner/adc_edges.txt || exit 1; \
	done

mc: $(VENV)
	$(call plain_run,skew_mc,slow_cold,$(SEED))
	$(call plain_run,offset_mc,typical,$(SEED))

test: $(VENV) rtl
	$(PYTHON) -m pytest -q tests

signoff: $(VENV) rtl
	PATH=$(abspath build/venv/bin):$$PATH signoff run $(CONFIG)

clean:
	rm -rf build/run build/tables build/signoff
