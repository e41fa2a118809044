* Pesra OTA DC gain over the ramp swing in the drawn integrator core, switching off

* bias cell from its schematic, a fixture here because it has no layout
.subckt bias ibias pb_tail pb_out vcm avdd avss
.include $ROOT/build/netlist/bias.spice
.ends bias

.include $ROOT/benches/ota.sp
