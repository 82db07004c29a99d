# CONTROLLER CO-SIMULATION
# The shared object and the filled-in subcircuit go to build/cosim. A deck
# includes $(BUILD)/cosim/tsp_ctrl_cosim.spice by its absolute path, after the
# corner header and build/netlist/kit_cells.spice.

COSIM_DIR := $(BUILD)/cosim
COSIM_RTL := rtl/tsp_ctrl.sv rtl/tsp_ctrl_cosim.sv
VLNGGEN := $(dir $(shell which ngspice))../share/ngspice/scripts/vlnggen

.PHONY: cosim
cosim: $(COSIM_DIR)/tsp_ctrl_cosim.so $(COSIM_DIR)/tsp_ctrl_cosim.spice \
  $(BUILD)/netlist/kit_cells.spice

# vlnggen names its output after the first .v argument. Among .sv files it
# finds none and writes .so and _obj_dir, so the object is renamed here.
# ngspice exits 0 even when Verilator fails, so the object is checked for.
# --x-initial-edge lets rst_n, low from time zero, reset the flops at the
# first evaluation instead of at the first clk_ref edge.
$(COSIM_DIR)/tsp_ctrl_cosim.so: $(COSIM_RTL) mk/cosim.mk
	@mkdir -p $(@D)
	rm -rf $(@D)/_obj_dir $(@D)/.so $@
	cd $(@D) && ngspice -b $(VLNGGEN) -- --top-module tsp_ctrl_cosim --x-initial-edge \
	  $(abspath $(COSIM_RTL)) > vlnggen.log 2>&1
	@test -f $(@D)/.so || { tail -20 $(@D)/vlnggen.log; exit 1; }
	@# the d_cosim vectors in spice/tsp_ctrl_cosim.spice follow this order
	@grep -o 'VL_DATA([^)]*)' $(@D)/_obj_dir/inputs.h \
	  $(@D)/_obj_dir/outputs.h | sed 's/.*VL_DATA([0-9]*,\(.*\))/\1/' \
	  | tr '\n' ' ' > $(@D)/ports.txt
	@test "$$(cat $(@D)/ports.txt)" = "clocks,2,0 cmp_hi,7,0 cmp_lo,7,0 \
	flags,1,0 reg_ctl,3,0 reg_wdata,7,0 cell_hi,7,0 cell_lo,7,0 \
	cell_bup,7,0 cell_bdn,7,0 loop,4,0 trim,4,0 div_sel,1,0 status,3,0 pointer,2,0 " || { echo "cosim port order changed: $$(cat $(@D)/ports.txt)"; exit 1; }
	mv $(@D)/.so $@

$(COSIM_DIR)/tsp_ctrl_cosim.spice: spice/tsp_ctrl_cosim.spice $(COSIM_DIR)/tsp_ctrl_cosim.so
	sed 's|@COSIM_SO@|$(abspath $(COSIM_DIR))/tsp_ctrl_cosim.so|' $< > $@

# LOGIC BENCH
.PHONY: ctrl_tb
ctrl_tb: $(COSIM_DIR)/tb_tsp_ctrl.vvp
	vvp -n $< | tee $(COSIM_DIR)/tb_tsp_ctrl.log
	@grep -q '^failures = 0$$' $(COSIM_DIR)/tb_tsp_ctrl.log
	@grep -q '^unknown_bits = 0$$' $(COSIM_DIR)/tb_tsp_ctrl.log

$(COSIM_DIR)/tb_tsp_ctrl.vvp: tb/tb_tsp_ctrl.sv rtl/tsp_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# CLOSED-LOOP AND RESET BENCHES
# The same command benches that signoff runs, from build/work.
.PHONY: logic_tb reset_tb
logic_tb: $(VENV_READY)
	$(PYTHON) bench/logic.py logic

reset_tb: $(VENV_READY)
	$(PYTHON) bench/logic.py reset
