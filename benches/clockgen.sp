* Pesra clockgen: strobe delay, early-to-late leads and non-overlap gaps, with the integrator and comparator as loads

.include spice/trim.spice

* supplies, references and bias
vavdd avdd 0 {vdd}
vvref vref_source 0 0.5
rvref vref_source vref 1k
cvref vref 0 10p
vvbase vbase_source 0 0.2
rvbase vbase_source vbase 1k
cvbase vbase 0 10p
ibias ibias 0 0.5u
rbias ibias 0 100meg
xbias ibias pb_tail pb_out vcm avdd 0 bias

* clock, rising at every whole microsecond
vclk clk 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)

* logic outputs, 2 ns after the rising clock edge. The clock at 1 us runs with both enables low,
* the clocks at 3 to 5 us step the ramp and strobe, and the clock at 7 us has both low again.
vint_rst int_rst 0 pwl(0 {vdd} 3.002u {vdd} 3.004u 0)
vint_rst_b int_rst_b 0 pwl(0 0 3.002u 0 3.004u {vdd})
vramp_en ramp_en 0 pwl(0 0 3.002u 0 3.004u {vdd} 6.002u {vdd} 6.004u 0)
vcomp_en comp_en 0 pwl(0 0 2.002u 0 2.004u {vdd} 6.002u {vdd} 6.004u 0)
vrange range 0 0
vrange_b range_b 0 {vdd}
vtrim0 trim0 0 {trim_b0 * vdd}
vtrim1 trim1 0 {trim_b1 * vdd}
vtrim2 trim2 0 {trim_b2 * vdd}
vtrim3 trim3 0 {trim_b3 * vdd}
vtrim0_b trim0_b 0 {(1 - trim_b0) * vdd}
vtrim1_b trim1_b 0 {(1 - trim_b1) * vdd}
vtrim2_b trim2_b 0 {(1 - trim_b2) * vdd}
vtrim3_b trim3_b 0 {(1 - trim_b3) * vdd}

* comparator inputs 10 mV apart, so that every strobe decides
vinp inp 0 0.61
vinn inn 0 0.6

* blocks, with the wires of the analog top
xclockgen clk ramp_en comp_en ibias phi1 phi1_b phi1e phi2 phi2e clkc avdd 0 clockgen
xintegrator vref vbase ramp sum phi1 phi1_b phi1e phi2 phi2e int_rst int_rst_b range range_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b pb_tail pb_out avdd 0 integrator
xcomparator inp inn clkc comp avdd 0 comparator
cwire_ramp ramp 0 15f
cwire_vcm vcm 0 10f
cwire_clkc clkc 0 5f
cwire_comp comp 0 5f

* The delay node ramps at about 2 mV/ns. With 20 ns steps the simulator can land past the
* threshold and snap a few nanoseconds early, so this bench keeps its steps at 1 ns.
.options reltol=1e-5 vntol=1e-6
.tran 1n 8u

.control
run
let full = v(avdd)[0]
let tenth = 0.1 * full
let third = 0.3 * full
let half = 0.5 * full
let seventh = 0.7 * full

* strobe delay after the clock edge at 5 us, both at half the supply
meas tran clk_rise when v(clk) = $&half rise=1 from=4.9u to=5.1u
meas tran clk_fall when v(clk) = $&half fall=1 from=5.4u to=5.6u
meas tran clkc_rise when v(clkc) = $&half rise=1 from=5u to=5.5u
meas tran clkc_fall when v(clkc) = $&half fall=1 from=5.45u to=5.6u
let strobe_delay_ns = 1e9 * (clkc_rise - clk_rise)
let strobe_end_ns = 1e9 * (clkc_fall - clk_fall)
print strobe_delay_ns strobe_end_ns

* Early copies lead their late copies. A rising lead is taken at half the supply, a falling one
* from the early copy at 0.3 of the supply to the late copy at 0.7.
meas tran phi1e_rise when v(phi1e) = $&half rise=1 from=4.9u to=5.1u
meas tran phi1_rise when v(phi1) = $&half rise=1 from=4.9u to=5.1u
meas tran phi1e_fall when v(phi1e) = $&third fall=1 from=5.4u to=5.6u
meas tran phi1_fall when v(phi1) = $&seventh fall=1 from=5.4u to=5.6u
meas tran phi2e_rise when v(phi2e) = $&half rise=1 from=5.4u to=5.6u
meas tran phi2_rise when v(phi2) = $&half rise=1 from=5.4u to=5.6u
meas tran phi2e_fall when v(phi2e) = $&third fall=1 from=5.9u to=6.1u
meas tran phi2_fall when v(phi2) = $&seventh fall=1 from=5.9u to=6.1u
let lead1_rise_ps = 1e12 * (phi1_rise - phi1e_rise)
let lead1_fall_ps = 1e12 * (phi1_fall - phi1e_fall)
let lead2_rise_ps = 1e12 * (phi2_rise - phi2e_rise)
let lead2_fall_ps = 1e12 * (phi2_fall - phi2e_fall)
print lead1_rise_ps lead1_fall_ps lead2_rise_ps lead2_fall_ps

* Non-overlap: an early copy passes 0.1 of the supply only after both copies of the other
* phase have fallen below it.
meas tran phi1_low when v(phi1) = $&tenth fall=1 from=5.4u to=5.6u
meas tran phi1e_low when v(phi1e) = $&tenth fall=1 from=5.4u to=5.6u
meas tran phi2e_start when v(phi2e) = $&tenth rise=1 from=5.4u to=5.6u
meas tran phi2_low when v(phi2) = $&tenth fall=1 from=5.9u to=6.1u
meas tran phi2e_low when v(phi2e) = $&tenth fall=1 from=5.9u to=6.1u
meas tran phi1e_start when v(phi1e) = $&tenth rise=1 from=5.9u to=6.1u
let gap12_ps = 1e12 * (phi2e_start - max(phi1_low, phi1e_low))
let gap21_ps = 1e12 * (phi1e_start - max(phi2_low, phi2e_low))
print gap12_ps gap21_ps

* phi1 and phi1e held, and no strobe, in the clocks at 1 and 7 us
meas tran phi1_idle min v(phi1) from=0.5u to=2u
meas tran phi1e_idle min v(phi1e) from=0.5u to=2u
meas tran phi1_stop min v(phi1) from=6.5u to=8u
meas tran phi1e_stop min v(phi1e) from=6.5u to=8u
meas tran clkc_idle max v(clkc) from=0.5u to=2u
meas tran clkc_stop max v(clkc) from=6.5u to=8u
let phi1_held_v = min(min(phi1_idle, phi1e_idle), min(phi1_stop, phi1e_stop))
let clkc_idle_mv = 1000 * max(clkc_idle, clkc_stop)
print phi1_held_v clkc_idle_mv

* how far any node of the clockgen goes past either rail
let above = 0
let below = 0
foreach node phi1 phi1_b phi1e phi2 phi2e clkc xclockgen.ramp_en_b xclockgen.clk_r xclockgen.clk_r_b xclockgen.clk_s xclockgen.phi1e_pu xclockgen.phi2e_pu xclockgen.phi2_b xclockgen.nbias xclockgen.delay
  let high = vecmax(v($node)) - full
  let low = -vecmin(v($node))
  if high > above
    let above = high
  end
  if low > below
    let below = low
  end
end
let past_rail_mv = 1000 * max(above, below)
print past_rail_mv
.endc

.end
