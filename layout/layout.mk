# Drawn integrator core: its GDS and simulated netlist from Magic, and its picture

PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_FILES := build/layout/integrator.gds build/layout/integrator_pex.spice

# Magic exits 0 after an error, so its log is searched. The kit's device generators look up
# labels that a fresh device does not have yet, and those complaints are dropped first.
define magic_run
	cd build/layout && $(MAGIC) ../../layout/$(1) < /dev/null > $(basename $(1)).log 2>&1; \
	if grep -v -e "^No label found with index [0-9]*\.$$" -e "^Couldn't find label *$$" $(basename $(1)).log \
	    | grep -i -E "^error|error:|unrecognized|unknown|not found|can't|couldn't|cannot|failed|invalid"; then \
	    echo "Magic failed on layout/$(1); see build/layout/$(basename $(1)).log"; exit 1; fi
endef

.PHONY: layout layout-png

layout: $(LAYOUT_FILES)

$(LAYOUT_FILES) &: $(filter-out layout/picture.tcl,$(wildcard layout/*.tcl))
	@mkdir -p build/layout
	rm -f $(LAYOUT_FILES)
	$(call magic_run,netlist.tcl)
	@grep -q "^netlist.tcl finished$$" build/layout/netlist.log || { echo "layout/netlist.tcl did not finish"; exit 1; }
	@for file in $(LAYOUT_FILES); do [ -s $$file ] || { echo "no $$file"; exit 1; }; done

layout-png: doc/integrator_layout.png

doc/integrator_layout.png: build/layout/integrator.gds layout/picture.tcl
	$(call magic_run,picture.tcl)
	@grep -q "^picture.tcl finished$$" build/layout/picture.log || { echo "layout/picture.tcl did not finish"; exit 1; }
