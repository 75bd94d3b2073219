# orgel-split: build the logic's shared object, run the converter, run the tests

SIGNOFF  ?= signoff
NGSPICE  ?= ngspice
PYTHON   ?= python3
VLNGGEN  ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))
CONFIGS  := $(wildcard signoff/*.toml)
RUNS     := $(filter-out signoff/%.limits.toml,$(CONFIGS))
COSIM    := build/cosim/sar_cosim.so
RTL      := rtl/sar_ctrl.sv rtl/sar_cosim.sv

MAGIC    ?= magic
KLAYOUT  ?= klayout
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS      := build/gds/cdac_array.gds

.PHONY: all codes cosim gds png test unit signoff pending clean

all: codes

# LOGIC FOR D_COSIM
# vlnggen names the library after the first .v file, so the wrapper is copied under that name.
cosim: $(COSIM)

$(COSIM): $(RTL)
	@test -n "$(VLNGGEN)" || { echo "vlnggen not found beside ngspice"; exit 1; }
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/sar_cosim.sv build/cosim/sar_cosim.v
	cd build/cosim && $(NGSPICE) -b $(VLNGGEN) -- -sv --top-module sar_cosim \
	  ../../rtl/sar_ctrl.sv sar_cosim.v > vlnggen.log 2>&1 || { tail -n 30 vlnggen.log; exit 1; }
	@test -f $(COSIM) || { tail -n 30 build/cosim/vlnggen.log; exit 1; }

# LAYOUT: the drawn array and its picture
gds: $(GDS)

$(GDS): layout/cdac_array.tcl
	mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/cdac_array.tcl > build/gds/magic.log 2>&1 \
	  || { tail -n 30 build/gds/magic.log; exit 1; }
	@test -f $@ || { tail -n 30 build/gds/magic.log; exit 1; }

png: doc/cdac_array.png

doc/cdac_array.png: $(GDS) scripts/layout_png.py
	$(KLAYOUT) -zz -r scripts/layout_png.py -rd gds=$(GDS) -rd png=$@

# THE CONVERTER AT TYPICAL
codes: $(COSIM) $(GDS)
	$(SIGNOFF) sim signoff/orgel_split.toml codes --corner tt --schematic
	@cat build/signoff/orgel_split.sim.codes/spec/codes/tt/post.log

# TESTS
test: $(COSIM) $(GDS) unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: $(COSIM) $(GDS)
	@status=0; for config in $(RUNS); do \
	  echo "=== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; echo "=== signoff/pending"; cat signoff/pending; exit $$status

pending:
	@echo "=== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
