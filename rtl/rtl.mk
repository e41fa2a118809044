# Control logic: the Verilator library for d_cosim and the directed Icarus test

VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
LOGIC_SOURCES := rtl/pesra_ctrl.sv rtl/pesra_ctrl_cosim.sv
VERILATOR_DIR := build/verilator
LOGIC_DIR := build/logic

.PHONY: rtl test-logic

rtl: $(VERILATOR_DIR)/pesra_ctrl.so $(VERILATOR_DIR)/Load/cosim_load.log

# vlnggen takes its library name from a .v source, so with .sv sources it writes
# a file named .so, and it exits 0 even when Verilator fails.
# Every flop of pesra_ctrl idles at 0, so --x-initial 0 starts the model idle before reset
# instead of leaving its first state to the runtime's random-reset setting.
$(VERILATOR_DIR)/pesra_ctrl.so: $(LOGIC_SOURCES)
	rm -rf $(VERILATOR_DIR)
	mkdir -p $(VERILATOR_DIR)
	cd $(VERILATOR_DIR) && ngspice $(VLNGGEN) -- -Wall --x-initial 0 --top-module pesra_ctrl_cosim \
	    $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1 || true
	@test -f $(VERILATOR_DIR)/.so || { cat $(VERILATOR_DIR)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(VERILATOR_DIR)/.so $@

# Decks name the library inside double quotes, where ngspice keeps the case of a path.
# The check loads it through a folder with capitals to catch a simulator that lowers it.
$(VERILATOR_DIR)/Load/cosim_load.log: $(VERILATOR_DIR)/pesra_ctrl.so spice/pesra_logic.spice tests/logic/cosim_load.sp
	rm -rf $(VERILATOR_DIR)/Load
	mkdir -p $(VERILATOR_DIR)/Load
	ln -s ../pesra_ctrl.so $(VERILATOR_DIR)/Load/pesra_ctrl.so
	sed 's|$$ROOT/build/verilator/|$(CURDIR)/$(VERILATOR_DIR)/Load/|' spice/pesra_logic.spice > $(VERILATOR_DIR)/Load/pesra_logic.spice
	cp tests/logic/cosim_load.sp $(VERILATOR_DIR)/Load/
	cd $(VERILATOR_DIR)/Load && ngspice -b cosim_load.sp > cosim_load.out 2>&1 || true
	@grep -q '^cosim_load: PASS' $(VERILATOR_DIR)/Load/cosim_load.out || { cat $(VERILATOR_DIR)/Load/cosim_load.out; echo "pesra_logic does not run through d_cosim"; exit 1; }
	cp $(VERILATOR_DIR)/Load/cosim_load.out $@

test-logic:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_DIR)/pesra_ctrl_tb.vvp tests/logic/pesra_ctrl_tb.sv rtl/pesra_ctrl.sv
	vvp -n $(LOGIC_DIR)/pesra_ctrl_tb.vvp +cases=tests/cases/logic_conversions.txt | tee $(LOGIC_DIR)/test.log
	@tail -n 1 $(LOGIC_DIR)/test.log | grep -q '^logic: [0-9]* passed, 0 failed$$'
