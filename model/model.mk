# Datasheet plots from the model bench at every corner, in both ranges

PLOT_RUNS := build/signoff/plots

.PHONY: plots

plots: all
	signoff sim signoff/pesra.toml model --corner tt,slow_cold,fast_hot --at fullscale=0.25,0.5 --out $(PLOT_RUNS)
	tclsh scripts/plots.tcl $(PLOT_RUNS)/spec/model doc
