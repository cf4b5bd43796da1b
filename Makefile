# Corners: tt, ss_1v08_0c, ff_1v32_70c (signoff/sdm.limits.toml)

SHELL   := /bin/bash
CONFIG  := signoff/sdm.toml
CORNER  ?= tt
BENCH   ?= loop
SAMPLES ?= 5
PYTHON  ?= python3
NGSPICE ?= ngspice
VLNGGEN ?= $(abspath $(dir $(shell command -v $(NGSPICE)))/../share/ngspice/scripts/vlnggen)
COSIM   := build/cosim/sdm_cal_cosim.so
RTL     := rtl/sdm_cal_cosim.v rtl/sdm_cal.sv

.PHONY: all cosim typical cal cal_mismatch crossed crossed_ext rep_sweep slowramp sim test signoff lint clean logic_tb logic_reset

all: cosim pex

# CALIBRATION LOGIC FOR D_COSIM
# Each build runs in a folder of its own and the library is renamed into place, so that two targets started
# together in one clone never see a half-written library.
cosim: $(COSIM)
$(COSIM): $(RTL)
	@mkdir -p build/cosim
	@tmp=$$(mktemp -d build/cosim/tmp.XXXXXX) && \
	  ( cd $$tmp && $(NGSPICE) -b $(VLNGGEN) $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 ) \
	  || { tail -n 30 $$tmp/vlnggen.log; rm -rf $$tmp; exit 1; }; \
	  test -f $$tmp/sdm_cal_cosim.so && mv -f $$tmp/sdm_cal_cosim.so $(COSIM) && rm -rf $$tmp

# WHOLE MODULATOR AND SEARCH, NOMINAL SAMPLE
# The three inputs run side by side; one line each gives the input and the bit-stream mean.
typical: cosim
	@set -o pipefail; signoff sim $(CONFIG) loop --corner tt --samples 0 -j 3 --out build/typical \
	  | awk '/^loop tt vin_fs=/ { \
	      vin = $$3; sub(/^vin_fs=/, "", vin); sub(/:$$/, "", vin); mean = "?"; err = "?"; \
	      for (i = 4; i <= NF; i++) { f = $$i; sub(/,$$/, "", f); split(f, kv, "="); \
	        if (kv[1] == "bits_mean") mean = kv[2]; if (kv[1] == "mean_err_pct") err = kv[2] } \
	      if (mean == "?") { print; next } \
	      printf "vin_fs = %5s   bits_mean = %9s   error = %s %%FS\n", vin, mean, err; n++ } \
	    END { if (n != 3) { print "typical: " n + 0 " of 3 runs gave a value"; exit 1 } }'

cal: cosim
	signoff sim $(CONFIG) cal --corner $(CORNER) --samples 0 --out build/cal-$(CORNER)

# Mismatch samples of the search at one corner: make cal_mismatch CORNER=ff_1v32_70c SAMPLES=5
cal_mismatch: cosim
	signoff sim $(CONFIG) cal --corner $(CORNER) --samples $(SAMPLES) -j $(SAMPLES) --out build/cal-mismatch-$(CORNER)

# RUNS OUTSIDE CI, RECORDED IN DOC/NOTES
# Each block's shortest bench at the crossed corners and the supply and temperature ends, and the replica
# comparator's trip sweep at the search's corners with five mismatch samples (about 15 minutes of CPU a run beside
# other work).
SWEEPS  := sweeps/sdm_sweeps.toml
CROSSED := sf,fs,ss_1v32_70c,ff_1v08_0c,ss_1v08_0c_rc_bcs,ff_1v32_70c_rc_wcs
ENDS    := tt_1v08_0c,tt_1v08_70c,tt_1v32_0c,tt_1v32_70c,ss_1v08_70c,ss_1v32_0c,ff_1v08_70c,ff_1v32_0c
JOBS    ?= 4
crossed: cosim
	signoff sim $(SWEEPS) ota1_stb ota2_stb rep_stb ref_stb eld dacfilt --corner $(CROSSED),$(ENDS) --samples 0 \
	  -j $(JOBS) --out build/crossed

# The drawn first integrator's extracted ota1_stb at the crossed corners and at every supply and temperature end,
# codes 0 and 31
crossed_ext: gds
	signoff sim sweeps/sdm_int1_crossed.toml ota1_stb --corner $(CROSSED),$(ENDS) --samples 0 -j $(JOBS) \
	  --out build/crossed-ext

rep_sweep:
	signoff sim $(SWEEPS) rep_sweep --corner tt,ss_1v08_0c,ff_1v32_70c --samples 5 -j $(JOBS) --out build/rep-sweep

# Supply ramped over 1 ms with en tied high, against a 10 us ramp (about 4,000 to 5,000 s of CPU)
slowramp: cosim
	signoff sim $(SWEEPS) slowramp --corner tt --samples 0 -j 1 --out build/slowramp

# One bench at one corner while designing: make sim BENCH=ota1_stb CORNER=tt
sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/sim-$(BENCH)-$(CORNER)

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

signoff: cosim gds
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

clean:
	rm -rf build

# Drawn first integrator: Magic draws it in batch from the kit's generators, then signoff runs DRC, LVS,
# extraction and the benches on the extracted netlist. `make gds` only draws.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/sdm_int1.gds

.PHONY: gds pex layout layout_png

gds: $(LAYOUT_GDS)
$(LAYOUT_GDS): layout/sdm_int1.tcl layout/extblock.py
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sdm_int1.tcl > build/layout/magic.log 2>&1 </dev/null
	@if grep -q "^Error" build/layout/magic.log || ! test -f $@; then tail -n 30 build/layout/magic.log; rm -f $@; exit 1; fi
	@grep "^unrouted pins\|^cell box" build/layout/magic.log
	klayout -zz -rd gds=$@ -r layout/extblock.py

# Extracted sdm_int1 for the modulator's benches: signoff's flat extraction with the parallel MOS fingers of
# each device merged into one instance (m fingers of the finger's size). Every resistor segment and
# capacitor stays as extracted. sdm.toml takes it through a [[cell]] with extracted = "build/pex/sdm_int1.spice",
# which waits for the loop's CPU (doc/notes/extracted-int1-in-the-modulator.md).
PEX_FLAT := build/extracted/sdm_int1.spice
PEX      := build/pex/sdm_int1.spice

pex: $(PEX)
$(PEX): $(LAYOUT_GDS) layout/merge_fingers.py
	signoff extract signoff/sdm_int1.toml sdm_int1
	@mkdir -p build/pex
	$(PYTHON) layout/merge_fingers.py $(PEX_FLAT) $@

layout: gds
	signoff run signoff/sdm_int1.toml

layout_png: gds
	klayout -zz -rd gds=$(LAYOUT_GDS) -rd png=doc/sdm_int1_layout.png -r layout/picture.py
