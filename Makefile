BUILD := build

# PYTHON ENVIRONMENT
# Every Python call, signoff's benches included, runs in this one environment,
# whose bin folder goes first on PATH, because signoff starts each bench as
# python3 and a machine's own python3 may lack scipy.
TSP_VENV ?= $(abspath $(BUILD)/venv)
export TSP_VENV
PYTHON := $(TSP_VENV)/bin/python3
export PATH := $(TSP_VENV)/bin:$(PATH)
VENV_READY := $(TSP_VENV)/ready
SCHEMATICS := $(wildcard xschem/tsp_*.sch)
CELLS := $(notdir $(SCHEMATICS:.sch=))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CORNERS := tt ss ff
CROSSINGS := ss_cold ff_hot
WIRE2 := $(CORNERS:%=%_w2)
WIRE2_RUNS := $(foreach bench,loop model osc cell,$(CORNERS:%=wire2_$(bench)_%))

.PHONY: all venv netlist corners test unit lock locked signoff clean block crossings area range_ends \
  $(CROSSINGS:%=crossing_%) wire2 $(WIRE2_RUNS) margins $(RANGE_ENDS)

all: venv netlist corners cosim

venv: $(VENV_READY)

# The environment is made with the machine's python3 and checked by importing
# every package that the project uses.
$(VENV_READY): requirements.txt
	@command -v python3 >/dev/null || { echo "python3 is needed to make $(TSP_VENV)"; exit 1; }
	@test -x $(PYTHON) || env PATH="$(subst $(TSP_VENV)/bin:,,$(PATH))" python3 -m venv $(TSP_VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -c "import numpy, pytest, scipy"
	@touch $@

include mk/cosim.mk

netlist: $(NETLISTS) $(BUILD)/netlist/kit_cells.spice

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym tools/netlist.py | $(VENV_READY)
	$(PYTHON) tools/netlist.py $*

$(BUILD)/netlist/kit_cells.spice: tools/kitcells.py | $(VENV_READY)
	@mkdir -p $(@D)
	$(PYTHON) tools/kitcells.py $@ INVx1_ASAP7_75t_L

# DESIGN CORNERS
# Headers for designing outside signoff; signoff writes its own.
corners: $(CORNERS:%=$(BUILD)/corners/%.inc) $(CROSSINGS:%=$(BUILD)/corners/%.inc) \
  $(WIRE2:%=$(BUILD)/corners/%.inc)

$(BUILD)/corners/tt.inc: CORNER = TT 0.70 25 1.0
$(BUILD)/corners/ss.inc: CORNER = SS 0.665 100 1.15
$(BUILD)/corners/ff.inc: CORNER = FF 0.735 0 0.85

# Crossings, run outside signoff. Slow devices are taken cold, where their
# threshold leaves the least overdrive, and fast ones hot, where they leak most,
# each at the low supply with the passives from the opposite end.
$(BUILD)/corners/ss_cold.inc: CORNER = SS 0.665 0 0.85
$(BUILD)/corners/ff_hot.inc: CORNER = FF 0.665 100 1.15

# Doubled wire loads stand in for layout, which nothing analog has on ASAP7. The
# fifth field is kwire, 1.0 where it is left out.
$(BUILD)/corners/tt_w2.inc: CORNER = TT 0.70 25 1.0 2.0
$(BUILD)/corners/ss_w2.inc: CORNER = SS 0.665 100 1.15 2.0
$(BUILD)/corners/ff_w2.inc: CORNER = FF 0.735 0 0.85 2.0
$(BUILD)/corners/%.inc: Makefile
	@test -f "$(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm" || { echo "PDK_ROOT must name the folder that holds asap7"; exit 1; }
	@mkdir -p $(@D)
	@set -- $(CORNER); { \
	  echo "* corner $*, written by make"; \
	  echo ".include $(PDK_ROOT)/asap7/models/ngspice/7nm_$$1.pm"; \
	  echo ".temp $$3"; \
	  echo ".param vdd=$$2 kres=$$4 kcap=$$4 kwire=$${5:-1.0}"; \
	} > $@

# CHECKS
unit: ctrl_tb netlist $(VENV_READY)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/temspine.toml

test: unit signoff

lock: all
	$(PYTHON) bench/loop.py --corner tt

# One corner of the locked bench: make locked LOCKED_CORNER=ss. CORNER itself is
# taken by the header rules above, and a CORNER on the command line would
# overwrite their values. LOCKED_FLAGS=--reference runs the finer settings that the
# bench's 1.5 ps step is compared with.
LOCKED_CORNER ?= tt
LOCKED_FLAGS ?=
locked: all
	$(PYTHON) bench/locked.py --corner $(LOCKED_CORNER) $(LOCKED_FLAGS)

# AREA
# The datasheet's Area section, estimated from the leaf netlists.
area: netlist
	$(PYTHON) tools/area.py --datasheet doc/datasheet.rst

clean:
	rm -rf $(BUILD)/netlist $(BUILD)/corners $(BUILD)/cosim $(BUILD)/work

# CROSSINGS
# Every block's shortest testbench, the cell bench and the oscillator bench at
# each crossing, one run at a time, into build/work/crossings. Outside CI.
# make crossing_ff_hot runs one crossing, make -j2 crossings both side by side.
crossings: $(CROSSINGS:%=crossing_%)

$(CROSSINGS:%=crossing_%): crossing_%: all
	$(PYTHON) tools/crossings.py $*

# RANGE AT THE TEMPERATURE AND SUPPLY ENDS
# Every band end and the least overlap at each design corner with its own
# passives, at 0 and 100 C and at 0.665 and 0.735 V: the oscillator bench in its
# bands mode, twelve runs into build/work/range_ends. Outside CI, where the
# range rows take only the lowest and highest band ends. make -j8 range_ends.
RANGE_ENDS := $(foreach c,$(CORNERS),$(foreach t,0 100,$(foreach v,0.665 0.735,range_$(c)_$(t)_$(v))))

range_ends: $(RANGE_ENDS)
	@cat $(RANGE_ENDS:range_%=$(BUILD)/work/range_ends/%.out) | grep -E "^# (tt|ss|ff) at|^(fmin|fmax|overlap)"

$(RANGE_ENDS): range_%: all
	@mkdir -p $(BUILD)/work/range_ends
	@set -- $(subst _, ,$*); $(PYTHON) bench/osc.py --bands --corner $$1 --temp $$2 --vdd $$3 \
	  --rundir $(BUILD)/work/range_ends/$* > $(BUILD)/work/range_ends/$*.out

# BLOCK TESTBENCHES
# make block TB=tb_cell_pump.sp runs one block testbench at tt from bench/blocks.
block: all
	@mkdir -p $(BUILD)/work/blocks
	@printf 'set num_threads=1\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > $(BUILD)/work/blocks/.spiceinit
	cd bench/blocks && SPICE_USERINIT_DIR=$(abspath $(BUILD)/work/blocks) ngspice -b $(TB)

# DOUBLED WIRE LOADS
# The loop, model, oscillator and cell benches at every design corner with
# kwire = 2, into build/work/wire2, then doc/wire2.csv from their output. A bench
# that fails is recorded with its exit and message. Outside CI. The loop runs are
# listed first because they are the longest: make -j3 wire2.
wire2: $(WIRE2_RUNS)
	$(PYTHON) tools/wire2.py collect

$(WIRE2_RUNS): wire2_%: all
	$(PYTHON) tools/wire2.py run $*

# The datasheet's table of margins at kwire = 1 and 2, from doc/wire1.csv and
# doc/wire2.csv.
margins: $(VENV_READY)
	$(PYTHON) tools/margins.py --datasheet doc/datasheet.rst
