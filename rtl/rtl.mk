# Control logic: the Verilator library for d_cosim, the directed Icarus test, the logic bench and the reset test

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

# Logic bench around the real-number model, and the reset test of the logic alone.
# Each prints its one figure on stdout and its failed checks on stderr, and fails when it
# cannot be built or ends without the figure.
LOGIC_BENCH_DIR := build/logic_bench
LOGIC_BENCH_MODEL := model/pesra_model.sv

.PHONY: logic-bench logic-reset

logic-bench:
	@mkdir -p $(LOGIC_BENCH_DIR)
	@iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_BENCH_DIR)/pesra_ctrl_tb.vvp \
	    rtl/tb/pesra_ctrl_tb.sv $(LOGIC_BENCH_MODEL) rtl/pesra_ctrl.sv > $(LOGIC_BENCH_DIR)/compile.log 2>&1 \
	    || { cat $(LOGIC_BENCH_DIR)/compile.log >&2; echo "the logic bench does not compile" >&2; exit 1; }
	@vvp -n $(LOGIC_BENCH_DIR)/pesra_ctrl_tb.vvp > $(LOGIC_BENCH_DIR)/bench.log 2> $(LOGIC_BENCH_DIR)/failed.log \
	    || { cat $(LOGIC_BENCH_DIR)/bench.log $(LOGIC_BENCH_DIR)/failed.log >&2; echo "the logic bench stopped" >&2; exit 1; }
	@cat $(LOGIC_BENCH_DIR)/failed.log >&2
	@test "$$(grep -c '^failures = [0-9][0-9]*$$' $(LOGIC_BENCH_DIR)/bench.log)" = 1 \
	    || { cat $(LOGIC_BENCH_DIR)/bench.log >&2; echo "the logic bench ended without its summary" >&2; exit 1; }
	@grep '^failures = ' $(LOGIC_BENCH_DIR)/bench.log

logic-reset:
	@mkdir -p $(LOGIC_BENCH_DIR)
	@iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_BENCH_DIR)/pesra_ctrl_reset_tb.vvp \
	    rtl/tb/pesra_ctrl_reset_tb.sv rtl/pesra_ctrl.sv > $(LOGIC_BENCH_DIR)/reset_compile.log 2>&1 \
	    || { cat $(LOGIC_BENCH_DIR)/reset_compile.log >&2; echo "the reset test does not compile" >&2; exit 1; }
	@vvp -n $(LOGIC_BENCH_DIR)/pesra_ctrl_reset_tb.vvp > $(LOGIC_BENCH_DIR)/reset.log 2> $(LOGIC_BENCH_DIR)/reset_unknown.log \
	    || { cat $(LOGIC_BENCH_DIR)/reset.log $(LOGIC_BENCH_DIR)/reset_unknown.log >&2; echo "the reset test stopped" >&2; exit 1; }
	@cat $(LOGIC_BENCH_DIR)/reset_unknown.log >&2
	@test "$$(grep -c '^unknown_outputs = [0-9][0-9]*$$' $(LOGIC_BENCH_DIR)/reset.log)" = 1 \
	    || { cat $(LOGIC_BENCH_DIR)/reset.log >&2; echo "the reset test ended without its summary" >&2; exit 1; }
	@grep '^unknown_outputs = ' $(LOGIC_BENCH_DIR)/reset.log
