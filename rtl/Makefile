# Verilator build of the conversion logic for ngspice d_cosim

ROOT    := $(abspath ..)
BUILD   := $(ROOT)/build/rtl
WORK    := $(BUILD)/vlnggen
TOP     := conversion_control_cosim
SOURCES := $(abspath conversion_control_cosim.sv conversion_control.sv)
LIBRARY := $(BUILD)/conversion_control.so

# The wrapper lists the d_cosim bits in this order, so the build stops if the model's ports differ.
PORTS := VL_DATA(8,pins_in,3,0) VL_DATA(,pins_out_upper,20,0) VL_DATA(,pins_out_lower,20,0)

.PHONY: all lint bench reset clean

all: $(LIBRARY)

lint:
	verilator --lint-only -Wall --top-module $(TOP) $(SOURCES)

# vlnggen names its output after a .v source and falls back to a bare ".so" for .sv files,
# so it runs in a folder of its own and the library is moved out under our name.
# It also exits with 0 on failure, so success is judged by the files it leaves.
$(LIBRARY): $(SOURCES) Makefile | lint
	rm -rf $(WORK)
	mkdir -p $(WORK)
	cd $(WORK) && ngspice -- vlnggen --top-module $(TOP) $(SOURCES) > vlnggen.log 2>&1
	test "$$(cat $(WORK)/_obj_dir/inputs.h $(WORK)/_obj_dir/outputs.h | grep VL_DATA | tr '\n' ' ')" = "$(PORTS) "
	test -s $(WORK)/.so
	mv $(WORK)/.so $@

bench:
	./logic_bench.sh

reset:
	./logic_reset.sh

clean:
	rm -rf $(WORK) $(LIBRARY)
