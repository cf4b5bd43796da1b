# custom-tuned-sigma-delta: make targets of the IP.
#   make typical           whole modulator at typical, DC inputs -0.5, 0, +0.5 FS: each bit-stream mean against its input
#   make cal CORNER=name   start-up search on transistors with the logic in d_cosim: final code and residual RC error
#   make test              the project's own tests (pytest)
#   make signoff           signoff run on every configuration in signoff/
# Corners: tt, ss_1v08_0c, ff_1v32_70c (signoff/sdm.limits.toml).

SHELL   := /bin/bash
CONFIG  := signoff/sdm.toml
CORNER  ?= tt
BENCH   ?= loop
PYTHON  ?= python3
NGSPICE ?= ngspice
VLNGGEN ?= $(abspath $(dir $(shell command -v $(NGSPICE)))/../share/ngspice/scripts/vlnggen)
COSIM   := build/cosim/sdm_cal_cosim.so
RTL     := rtl/sdm_cal_cosim.v rtl/sdm_cal.sv

.PHONY: all cosim typical cal sim test signoff lint clean logic_tb logic_reset

all: cosim

# The calibration logic as a shared library for ngspice's d_cosim (Verilator through ngspice's vlnggen script).
cosim: $(COSIM)
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && $(NGSPICE) -b $(VLNGGEN) $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
	  || { tail -n 30 vlnggen.log; exit 1; }
	test -f $(COSIM)

typical: cosim
	signoff sim $(CONFIG) loop --corner tt

cal: cosim
	signoff sim $(CONFIG) cal --corner $(CORNER)

# One bench at one corner while designing: make sim BENCH=ota1_stb CORNER=tt
sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	@$(PYTHON) -m pytest --version > /dev/null 2>&1 || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

# Self-checking bench of the logic around a behavioural replica (Verilator); prints failures = N.
LOGIC_TB := build/logic_tb/sdm_cal_tb
logic_tb: $(LOGIC_TB)
	set -o pipefail; $(LOGIC_TB) | grep -E '^(FAIL|failures = )'
$(LOGIC_TB): tb/sdm_cal_tb.sv rtl/sdm_cal.sv
	rm -rf build/logic_tb && mkdir -p build/logic_tb
	verilator --binary --timing -Wall --top-module sdm_cal_tb -Mdir build/logic_tb -o sdm_cal_tb \
	  tb/sdm_cal_tb.sv rtl/sdm_cal.sv > build/logic_tb/build.log 2>&1 || { tail -n 30 build/logic_tb/build.log; exit 1; }

# Reset test in Icarus (four-state): prints x_outputs = N.
logic_reset: build/logic_reset/tb.vvp
	set -o pipefail; vvp -n build/logic_reset/tb.vvp | grep -E '^(unknown|x_outputs = )'
build/logic_reset/tb.vvp: tb/sdm_cal_reset_tb.sv rtl/sdm_cal.sv
	mkdir -p build/logic_reset
	iverilog -g2012 -o $@ tb/sdm_cal_reset_tb.sv rtl/sdm_cal.sv

lint:
	verilator --lint-only -Wall --top-module sdm_cal_cosim $(RTL)

signoff: cosim
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

clean:
	rm -rf build

# Drawn first integrator: Magic draws it in batch from the kit's generators, then signoff runs DRC, LVS,
# extraction and the benches on the extracted netlist. `make gds` only draws.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/sdm_int1.gds

.PHONY: gds layout layout_png

gds: $(LAYOUT_GDS)
$(LAYOUT_GDS): layout/sdm_int1.tcl layout/extblock.py
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sdm_int1.tcl > build/layout/magic.log 2>&1 </dev/null
	@if grep -q "^Error" build/layout/magic.log || ! test -f $@; then tail -n 30 build/layout/magic.log; rm -f $@; exit 1; fi
	@grep "^unrouted pins\|^cell box" build/layout/magic.log
	klayout -zz -rd gds=$@ -r layout/extblock.py

layout: gds
	signoff run signoff/sdm_int1.toml

layout_png: gds
	klayout -zz -rd gds=$(LAYOUT_GDS) -rd png=doc/sdm_int1_layout.png -r layout/picture.py
