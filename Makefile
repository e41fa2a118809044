# Pesra build: netlists from xschem, the control logic for d_cosim, tests and sign-off

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := bias clockgen integrator sample_hold comparator ota
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test convert clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and memory undo when many runs start at once
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -r --tcl 'set undo_type memory' \
	    -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no netlist of $*"; cat build/netlist/$*.log; rm -f $@; exit 1; }

-include rtl/rtl.mk
-include scripts/runs.mk
-include layout/layout.mk
-include model/model.mk
-include flow/flow.mk

# Tcl measurement tests and the logic's directed test; build/tests/summary holds "passed failed"
test:
	@mkdir -p build/tests
	@tclsh tests/all.tcl > build/tests/tcl.log 2>&1; status=$$?; cat build/tests/tcl.log; \
	set -- $$(awk '/^all.tcl:.*Total/ {p += $$5; f += $$9} END {print p + 0, f + 0}' build/tests/tcl.log); \
	tcl_passed=$$1; tcl_failed=$$2; \
	$(MAKE) --no-print-directory test-logic > build/tests/logic.log 2>&1; cat build/tests/logic.log; \
	set -- $$(sed -n 's/^logic: \([0-9]*\) passed, \([0-9]*\) failed$$/\1 \2/p' build/tests/logic.log | tail -1); \
	logic_passed=$${1:-0}; logic_failed=$${2:-1}; \
	echo "$$((tcl_passed + logic_passed)) $$((tcl_failed + logic_failed))" > build/tests/summary; \
	echo "tests: $$((tcl_passed + logic_passed)) passed, $$((tcl_failed + logic_failed)) failed"; \
	[ $$status -eq 0 ] && [ $$((tcl_failed + logic_failed)) -eq 0 ] && [ $$tcl_passed -gt 0 ]

clean:
	rm -rf build

# A default conversion: code 127 then 128 in the 0.25 V range at the typical corner
convert: all
	signoff sim signoff/pesra.toml convert --corner tt --at fullscale=0.25 --at code=128 --out build/signoff/convert
	@grep -h '^code = ' build/signoff/convert/spec/convert/*/post.log
