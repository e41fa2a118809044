# Crossing corners and design runs, outside CI, with their tables in doc/

RUNS_CONFIG := benches/crossings.toml
RUNS := build/signoff/runs

# crossings: name and corner arguments
CROSSINGS := slow_high slow_hot fast_low slow_bcs fast_wcs
CROSSING_ARGS := ota loop ramp comparator hold clockgen --samples 0 -j 2
CONVERT_ARGS := convert --at fullscale=0.5 --at code=250
RUN_ARGS_crossing_slow_high := $(CROSSING_ARGS) --corner slow_cold --at vdd=1.32
RUN_ARGS_crossing_slow_hot := $(CROSSING_ARGS) --corner slow_cold --at temp=85
RUN_ARGS_crossing_fast_low := $(CROSSING_ARGS) --corner fast_hot --at vdd=1.08
RUN_ARGS_crossing_slow_bcs := $(CROSSING_ARGS) --corner slow_bcs
RUN_ARGS_crossing_fast_wcs := $(CROSSING_ARGS) --corner fast_wcs
RUN_ARGS_crossing_locked := hold --corner tt,slow_cold,fast_hot -j 2

# whole converter at each crossing: 5 then 250 LSB in the 0.5 V range, up to 0.75 V
RUN_ARGS_convert_slow_high := $(CONVERT_ARGS) --corner slow_cold --at vdd=1.32
RUN_ARGS_convert_slow_hot := $(CONVERT_ARGS) --corner slow_cold --at temp=85
RUN_ARGS_convert_fast_low := $(CONVERT_ARGS) --corner fast_hot --at vdd=1.08
RUN_ARGS_convert_slow_bcs := $(CONVERT_ARGS) --corner slow_bcs
RUN_ARGS_convert_fast_wcs := $(CONVERT_ARGS) --corner fast_wcs

# design runs
RUN_ARGS_settle := settle --corner slow_cold
RUN_ARGS_overrange := overrange --corner tt
RUN_ARGS_droop := hold --corner fast_hot --at target=0.1,0.65 --at strobes=400 -j 2
RUN_ARGS_untrimmed := ramp --corner tt --samples 10 --at trim_b0=0 --at trim_b1=0 --at trim_b2=0 --at trim_b3=1 -j 2

# start-up at tt: supplies, references and bias ramped from zero, the first start at each time
STARTUP_JOBS ?= 2
RUN_ARGS_startup := startup --corner tt --at start_us=6,9,12,15,18,21,26,31 -j $(STARTUP_JOBS)

CROSSING_RUNS := $(CROSSINGS:%=crossing_%) crossing_locked $(CROSSINGS:%=convert_%)

.PHONY: crossings design-runs startup

crossings: $(CROSSING_RUNS:%=$(RUNS)_%.rc)
	tclsh scripts/runs.tcl crossings doc/crossings.rst $(CROSSING_RUNS)

# The two whole-converter runs take about 20 minutes each, so they start first and together.
design-runs: $(RUNS)_long.rc $(RUNS)_droop.rc $(RUNS)_untrimmed.rc
	tclsh scripts/runs.tcl design doc/design_runs.rst

# run NAME: signoff sim into build/signoff/runs_NAME, with its command, output and exit status
# beside the folder. A run that fails still leaves its status, so that the table shows it.
runs_sim = echo "signoff sim $(RUNS_CONFIG) $(RUN_ARGS_$(1)) --out $(RUNS)_$(1)" > $(RUNS)_$(1).cmd; \
	signoff sim $(RUNS_CONFIG) $(RUN_ARGS_$(1)) --out $(RUNS)_$(1) > $(RUNS)_$(1).log 2>&1; \
	echo $$? > $(RUNS)_$(1).rc

$(RUNS)_%.rc: $(RUNS_CONFIG) $(NETLISTS) build/layout/integrator_pex.spice
	@mkdir -p build/signoff
	$(call runs_sim,$*)

$(RUNS)_long.rc: $(RUNS_CONFIG) $(NETLISTS) build/layout/integrator_pex.spice build/verilator/pesra_ctrl.so benches/settle.sp benches/overrange.sp benches/free_run.spice benches/converter_core.spice
	@mkdir -p build/signoff
	( $(call runs_sim,settle) ) & ( $(call runs_sim,overrange) ) & wait
	cat $(RUNS)_settle.rc $(RUNS)_overrange.rc > $@

# One line a start time: vcm at the first start, both conversions' codes and fractional codes,
# and the count of failed conversions.
startup: $(RUNS)_startup.rc
	@grep '^startup ' $(RUNS)_startup.log
	@test "$$(cat $<)" = 0

$(CROSSING_RUNS:%=$(RUNS)_%.rc): benches/ota.sp benches/loop.sp benches/ramp.sp benches/comparator.sp benches/hold.sp benches/clockgen.sp
$(CROSSINGS:%=$(RUNS)_convert_%.rc): benches/convert.sp benches/converter.spice benches/converter_core.spice build/verilator/pesra_ctrl.so
$(RUNS)_droop.rc: benches/hold.sp
$(RUNS)_untrimmed.rc: benches/ramp.sp
$(RUNS)_startup.rc: benches/startup.sp benches/converter_core.spice build/verilator/pesra_ctrl.so
