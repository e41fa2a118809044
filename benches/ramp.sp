* Pesra ramp: 64 steps in the 0.25 V range, then 64 in the 0.5 V range, integrator on transistors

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

* logic outputs, 2 ns after the rising clock edge
vint_rst int_rst 0 pwl(0 {vdd} 4.002u {vdd} 4.004u 0 70.002u 0 70.004u {vdd} 74.002u {vdd} 74.004u 0)
vint_rst_b int_rst_b 0 pwl(0 0 4.002u 0 4.004u {vdd} 70.002u {vdd} 70.004u 0 74.002u 0 74.004u {vdd})
vramp_en ramp_en 0 pwl(0 0 5.002u 0 5.004u {vdd} 69.002u {vdd} 69.004u 0
+ 75.002u 0 75.004u {vdd} 139.002u {vdd} 139.004u 0)
vcomp_en comp_en 0 pwl(0 0 4.002u 0 4.004u {vdd} 69.002u {vdd} 69.004u 0
+ 74.002u 0 74.004u {vdd} 139.002u {vdd} 139.004u 0)
vrange range 0 pwl(0 0 71.002u 0 71.004u {vdd})
vrange_b range_b 0 pwl(0 {vdd} 71.002u {vdd} 71.004u 0)
vtrim0 trim0 0 {trim_b0 * vdd}
vtrim1 trim1 0 {trim_b1 * vdd}
vtrim2 trim2 0 {trim_b2 * vdd}
vtrim3 trim3 0 {trim_b3 * vdd}
vtrim0_b trim0_b 0 {(1 - trim_b0) * vdd}
vtrim1_b trim1_b 0 {(1 - trim_b1) * vdd}
vtrim2_b trim2_b 0 {(1 - trim_b2) * vdd}
vtrim3_b trim3_b 0 {(1 - trim_b3) * vdd}

* sample-and-hold: tracks vrefs, holds, then connects its bottom plate to ramp before each release
vsh_top_b sh_top_b 0 pwl(0 0 2.002u 0 2.004u {vdd} 70.002u {vdd} 70.004u 0 72.002u 0 72.004u {vdd})
vsel_vrefs sel_vrefs 0 pwl(0 {vdd} 3.002u {vdd} 3.004u 0 70.002u 0 70.004u {vdd} 73.002u {vdd} 73.004u 0)
vsel_vrefs_b sel_vrefs_b 0 pwl(0 0 3.002u 0 3.004u {vdd} 70.002u {vdd} 70.004u 0 73.002u 0 73.004u {vdd})
vsh_ramp sh_ramp 0 pwl(0 0 3.002u 0 3.004u {vdd} 70.002u {vdd} 70.004u 0 73.002u 0 73.004u {vdd})
vsh_ramp_b sh_ramp_b 0 pwl(0 {vdd} 3.002u {vdd} 3.004u 0 70.002u 0 70.004u {vdd} 73.002u {vdd} 73.004u 0)
vsel_vin sel_vin 0 0
vsel_vin_b sel_vin_b 0 {vdd}
vvin vin_source 0 0.4
rvin vin_source vin 10k
vvrefs vrefs_source 0 0.27
rvrefs vrefs_source vrefs 10k

* blocks
xclockgen clk ramp_en comp_en ibias phi1 phi1_b phi1e phi2 phi2e clkc avdd 0 clockgen
xdut vref vbase ramp sum phi1 phi1_b phi1e phi2 phi2e int_rst int_rst_b range range_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b pb_tail pb_out avdd 0 integrator
xsample_hold vin vrefs ramp vbase vcm sh_top_b sel_vin sel_vin_b sel_vrefs sel_vrefs_b
+ sh_ramp sh_ramp_b inp inn avdd 0 sample_hold

* comparator input and clock loads in place of the comparator
cinp inp 0 10f
cinn inn 0 10f
cclkc clkc 0 8f

.options reltol=1e-5 vntol=1e-6
.save v(ramp) v(phi1) v(phi1e) v(phi2) v(phi2e) v(clkc) v(vref) v(vbase) v(inn) v(avdd)
.tran 20n 139.5u

.control
run
let half = v(avdd)[0] / 2

* mean step of each range over its 64 steps
meas tran ramp_025_start find v(ramp) at=5.45u
meas tran ramp_025_end find v(ramp) at=69.45u
meas tran ramp_050_start find v(ramp) at=75.45u
meas tran ramp_050_end find v(ramp) at=139.45u
let step_025_mv = 1000 * (ramp_025_end - ramp_025_start) / 64
let step_050_mv = 1000 * (ramp_050_end - ramp_050_start) / 64
let step_ratio = step_050_mv / step_025_mv
print step_025_mv step_050_mv step_ratio

* settling of the last 0.5 V step, from the phi2 edge until the ramp stays within 1 % of the step
* of its value 5 ns before phi2e falls. The sum switch kicks the ramp as it opens, and that charge
* belongs to the step, not to its settling.
meas tran phi2_rise when v(phi2) = $&half rise=1 from=138.4u to=138.7u
meas tran phi2e_fall when v(phi2e) = $&half fall=1 from=138.7u to=139.1u
let window_end = phi2e_fall - 5n
let step_start = phi2_rise - 10n
meas tran ramp_before find v(ramp) at=$&step_start
meas tran ramp_final find v(ramp) at=$&window_end
let band = 0.01 * abs(ramp_final - ramp_before)
let outside = abs(v(ramp) - ramp_final) - band
meas tran settled when outside = 0 cross=last from=$&phi2_rise to=$&window_end
let settle_ns = 1e9 * (settled - phi2_rise)
print settle_ns

* charge dump of the 0.5 V range at the phi1 start after step 63, which pulls vref down and
* pushes vbase up
meas tran phi1e_rise when v(phi1e) = $&half rise=1 from=137.9u to=138.2u
let dump_start = phi1e_rise - 1n
let dump_end = phi1e_rise + 200n
meas tran vref_before find v(vref) at=$&dump_start
meas tran vbase_before find v(vbase) at=$&dump_start
meas tran vref_low min v(vref) from=$&dump_start to=$&dump_end
meas tran vbase_high max v(vbase) from=$&dump_start to=$&dump_end
let vref_dip_mv = 1000 * (vref_before - vref_low)
let vbase_dip_mv = 1000 * (vbase_high - vbase_before)
print vref_dip_mv vbase_dip_mv

* vbase and inn at the strobe that follows, against their values at the end of phi1
meas tran strobe when v(clkc) = $&half rise=1 from=137.9u to=138.4u
meas tran vbase_strobe find v(vbase) at=$&strobe
meas tran inn_strobe find v(inn) at=$&strobe
meas tran vbase_settled find v(vbase) at=138.49u
meas tran inn_settled find v(inn) at=138.49u
let vbase_strobe_mv = 1000 * abs(vbase_strobe - vbase_settled)
let inn_strobe_mv = 1000 * abs(inn_strobe - inn_settled)
meas tran phi1_rise when v(phi1) = $&half rise=1 from=137.9u to=138.2u
let strobe_delay_ns = 1e9 * (strobe - phi1_rise)
print vbase_strobe_mv inn_strobe_mv strobe_delay_ns

* share of step 62 that the strobe after it still misses, against vbase as the comparator sees it
meas tran ramp_strobe find v(ramp) at=$&strobe
let step_residue = ((ramp_before - vbase_settled) - (ramp_strobe - vbase_strobe)) / (ramp_final - ramp_before)
print step_residue
.endc

.end
