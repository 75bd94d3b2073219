# orgel-split: build the logic's shared object, run the converter, run the tests

SIGNOFF  ?= signoff
NGSPICE  ?= ngspice
PYTHON   ?= python3
VLNGGEN  ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))
CONFIGS  := $(wildcard signoff/*.toml)
RUNS     := $(filter-out signoff/%.limits.toml,$(CONFIGS))
COSIM    := build/cosim/sar_cosim.so
RTL      := rtl/clock_gate.sv rtl/sar_ctrl.sv rtl/sar_cosim.sv

MAGIC    ?= magic
KLAYOUT  ?= klayout
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS      := $(LAYOUTS:%=build/gds/%.gds)

.PHONY: all codes codes-mc nyquist cosim gds png plots logic flow test unit signoff pending crossings device-leak ref-energy clean

all: codes

# LOGIC FOR D_COSIM
# vlnggen names the library after the first .v file, so the wrapper is copied under that name.
cosim: $(COSIM)

$(COSIM): $(RTL)
	@test -n "$(VLNGGEN)" || { echo "vlnggen not found beside ngspice"; exit 1; }
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/sar_cosim.sv build/cosim/sar_cosim.v
	cd build/cosim && $(NGSPICE) -b $(VLNGGEN) -- -sv --top-module sar_cosim \
	  ../../rtl/clock_gate.sv ../../rtl/sar_ctrl.sv sar_cosim.v > vlnggen.log 2>&1 || { tail -n 30 vlnggen.log; exit 1; }
	@test -f $(COSIM) || { tail -n 30 build/cosim/vlnggen.log; exit 1; }

# LAYOUT: every drawn block and its picture
gds: $(GDS)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 \
	  || { tail -n 30 build/gds/$*.log; exit 1; }
	@test -f $@ || { tail -n 30 build/gds/$*.log; exit 1; }

png: $(LAYOUTS:%=doc/%.png)

# OFF-CURRENT DECK: every MOS size of the schematics and of the drawn blocks as extracted
device-leak: $(GDS)
	rm -rf build/device-leak
	$(SIGNOFF) extract signoff/orgel_split.toml --to build/device-leak
	$(PYTHON) scripts/gen_device_leak.py --drawn build/device-leak

doc/%.png: build/gds/%.gds scripts/layout_png.py
	$(KLAYOUT) -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

# DATASHEET PLOTS (outside CI)
# Drawn from a whole sign-off run's folders; PLOT_RUN names that run in the titles.
PLOT_VENV := build/plots-venv
PLOT_RUN  ?= $(error set PLOT_RUN to the name of the sign-off run the plots come from)

$(PLOT_VENV)/bin/python:
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib numpy

plots: $(PLOT_VENV)/bin/python
	$(PLOT_VENV)/bin/python scripts/plots.py --run build/signoff/orgel_split --label "$(PLOT_RUN)"

# THE REFERENCE'S ENERGY
# Charge bookkeeping of the codes bench's conversions on the extracted capacitances, term by term
ref-energy: $(GDS)
	rm -rf build/ref-energy
	$(SIGNOFF) extract signoff/orgel_split.toml --to build/ref-energy
	$(PYTHON) scripts/ref_energy.py build/ref-energy/cdac_array.spice \
	  build/ref-energy/cdac_drv.spice build/ref-energy/sampler.spice

# THE CONVERTER AT TYPICAL
codes: $(COSIM) $(GDS)
	$(SIGNOFF) sim signoff/orgel_split.toml codes --corner tt --samples 0
	@cat build/signoff/orgel_split.sim.codes/spec/codes/tt/post.log

# THE SAR LOGIC
# The view's self-checking bench and the reset test in Icarus; sar_ctrl through the stock flow
logic:
	$(SIGNOFF) sim signoff/orgel_split.toml logic --corner tt --samples 0

flow:
	$(SIGNOFF) sim signoff/orgel_split.toml flow --corner tt --samples 0

# TESTS
test: $(COSIM) $(GDS) unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: $(COSIM) $(GDS)
	@status=0; for config in $(RUNS); do \
	  echo "=== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; echo "=== signoff/pending"; cat signoff/pending; exit $$status

# THE CONVERTER UNDER MISMATCH (outside CI)
# Three fixed draws at typical; each sample's folder keeps its codes in post.log.
codes-mc: $(COSIM) $(GDS)
	$(SIGNOFF) sim offline/codes_mc.toml codes --corner tt --samples 3
	@for sample in 1 2 3; do echo "=== draw $$sample"; \
	  cat build/signoff/codes_mc.sim.codes/spec/codes/tt_sample_$$sample/post.log; done

# THE CONVERTER NEAR NYQUIST (outside CI)
# 24 conversions of a sine at 11/24 of the sample rate at ss_hot, against the source at each
# hold, and the model's codes for the same holds from a nominal model run at ss_hot.
NYQUIST_RUN := build/signoff/nyquist.sim.nyquist/spec/nyquist/ss_hot
MODEL_RUN   := build/signoff/orgel_split.sim.model/spec/model/ss_hot

nyquist: $(COSIM) $(GDS)
	$(SIGNOFF) sim offline/nyquist.toml nyquist --corner ss_hot --samples 0
	@cat $(NYQUIST_RUN)/post.log
	$(SIGNOFF) sim signoff/orgel_split.toml model --corner ss_hot --samples 0
	$(PYTHON) scripts/nyquist_model.py --transistors $(NYQUIST_RUN) --model $(MODEL_RUN) \
	  --vdd 1.71 --vref 1.5 --temp 85

# CROSSINGS (outside CI)
# Each block's shortest bench at the crossings of the specification's ranges.
CROSSING_BENCHES := sampler_tau dac_step comparator_noise comparator_offset vcm_start vcm_loop pwr_wake

crossings: $(COSIM) $(GDS)
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  echo "=== $$bench"; \
	  $(SIGNOFF) sim offline/crossings.toml $$bench 2>&1 | tee build/crossings/$$bench.log; \
	  cp build/signoff/crossings.sim.$$bench/spec/values.csv build/crossings/$$bench.csv; \
	done

pending:
	@echo "=== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
