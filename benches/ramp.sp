* Pesra ramp: 64 steps in the 0.25 V range, then 64 in the 0.5 V range, and with swing=1 on to the top of the swing, analog top on transistors

* braces without spaces, so that signoff sees that the deck uses swing
.param swing=0
.csparam swing={swing}

.include $ROOT/spice/pesra.spice
.include $ROOT/spice/trim.spice

* supplies, references and bias
vavdd avdd 0 {vdd}
rvref vref_source vref 1k
cvref vref 0 10p
vvbase vbase_source 0 0.2
rvbase vbase_source vbase 1k
cvbase vbase 0 10p
ibias ibias 0 0.5u
rbias ibias 0 100meg

* clock, rising at every whole microsecond
vclk clk 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)

* Past the two 64-step ramps, swing=1 climbs to the top of the swing in the 0.5 V range with vref
* at 1 V, four times the 0.25 V range's step, and stops every 30 clocks for a burst at the
* nominal 0.5 V: three clocks in the 0.25 V range, then three in the 0.5 V range. The strobes
* judged are those whose clock and the clock before it share range and vref.
vvref vref_source 0 pwl(0 0.5 142.002u 0.5 142.004u {0.5+0.5*swing}
+ 166.002u {0.5+0.5*swing} 166.004u 0.5 172.002u 0.5 172.004u {0.5+0.5*swing}
+ 196.002u {0.5+0.5*swing} 196.004u 0.5 202.002u 0.5 202.004u {0.5+0.5*swing}
+ 226.002u {0.5+0.5*swing} 226.004u 0.5 232.002u 0.5 232.004u {0.5+0.5*swing}
+ 256.002u {0.5+0.5*swing} 256.004u 0.5 262.002u 0.5 262.004u {0.5+0.5*swing}
+ 286.002u {0.5+0.5*swing} 286.004u 0.5)
vrange range 0 pwl(0 0 71.002u 0 71.004u {vdd} 139.002u {vdd} 139.004u {(1-swing)*vdd}
+ 142.002u {(1-swing)*vdd} 142.004u {vdd} 166.002u {vdd} 166.004u 0 169.002u 0 169.004u {vdd}
+ 196.002u {vdd} 196.004u 0 199.002u 0 199.004u {vdd} 226.002u {vdd} 226.004u 0 229.002u 0 229.004u {vdd}
+ 256.002u {vdd} 256.004u 0 259.002u 0 259.004u {vdd} 286.002u {vdd} 286.004u 0 289.002u 0 289.004u {vdd})
vrange_b range_b 0 pwl(0 {vdd} 71.002u {vdd} 71.004u 0 139.002u 0 139.004u {swing*vdd}
+ 142.002u {swing*vdd} 142.004u 0 166.002u 0 166.004u {vdd} 169.002u {vdd} 169.004u 0
+ 196.002u 0 196.004u {vdd} 199.002u {vdd} 199.004u 0 226.002u 0 226.004u {vdd} 229.002u {vdd} 229.004u 0
+ 256.002u 0 256.004u {vdd} 259.002u {vdd} 259.004u 0 286.002u 0 286.004u {vdd} 289.002u {vdd} 289.004u 0)

* logic outputs, 2 ns after the rising clock edge
vint_rst int_rst 0 pwl(0 {vdd} 4.002u {vdd} 4.004u 0 70.002u 0 70.004u {vdd} 74.002u {vdd} 74.004u 0)
vint_rst_b int_rst_b 0 pwl(0 0 4.002u 0 4.004u {vdd} 70.002u {vdd} 70.004u 0 74.002u 0 74.004u {vdd})
vramp_en ramp_en 0 pwl(0 0 5.002u 0 5.004u {vdd} 69.002u {vdd} 69.004u 0
+ 75.002u 0 75.004u {vdd} 139.002u {vdd} 139.004u {swing*vdd})
vcomp_en comp_en_source 0 pwl(0 0 4.002u 0 4.004u {vdd} 69.002u {vdd} 69.004u 0
+ 74.002u 0 74.004u {vdd} 139.002u {vdd} 139.004u {swing*vdd})

* strobes off for the settled run
vstrobes strobes 0 {swing}
bcomp_en comp_en 0 v = v(comp_en_source) * v(strobes)
vtrim0 trim0 0 {trim_b0 * vdd}
vtrim1 trim1 0 {trim_b1 * vdd}
vtrim2 trim2 0 {trim_b2 * vdd}
vtrim3 trim3 0 {trim_b3 * vdd}
vtrim0_b trim0_b 0 {(1 - trim_b0) * vdd}
vtrim1_b trim1_b 0 {(1 - trim_b1) * vdd}
vtrim2_b trim2_b 0 {(1 - trim_b2) * vdd}
vtrim3_b trim3_b 0 {(1 - trim_b3) * vdd}

* Sample-and-hold: holds vin, above the whole swing, so that comp stays low as it does below
* a trip, then connects its bottom plate to the ramp before each release.
vsh_top_b sh_top_b 0 pwl(0 0 2.002u 0 2.004u {vdd} 70.002u {vdd} 70.004u 0 72.002u 0 72.004u {vdd})
vsel_vin sel_vin 0 pwl(0 {vdd} 3.002u {vdd} 3.004u 0 70.002u 0 70.004u {vdd} 73.002u {vdd} 73.004u 0)
vsel_vin_b sel_vin_b 0 pwl(0 0 3.002u 0 3.004u {vdd} 70.002u {vdd} 70.004u 0 73.002u 0 73.004u {vdd})
vsh_ramp sh_ramp 0 pwl(0 0 3.002u 0 3.004u {vdd} 70.002u {vdd} 70.004u 0 73.002u 0 73.004u {vdd})
vsh_ramp_b sh_ramp_b 0 pwl(0 {vdd} 3.002u {vdd} 3.004u 0 70.002u 0 70.004u {vdd} 73.002u {vdd} 73.004u 0)
vsel_vrefs sel_vrefs 0 0
vsel_vrefs_b sel_vrefs_b 0 {vdd}
vvin vin_source 0 0.86
rvin vin_source vin 10k
vvrefs vrefs_source 0 0.27
rvrefs vrefs_source vrefs 10k

xdut vin vrefs vref vbase ibias clk sh_top_b sel_vin sel_vin_b sel_vrefs sel_vrefs_b
+ sh_ramp sh_ramp_b int_rst int_rst_b ramp_en comp_en range range_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b comp avdd 0 pesra

* the logic's input pin on comp
ccomp_load comp 0 2f

.options reltol=1e-5 vntol=1e-6
.save v(xdut.ramp) v(xdut.phi1) v(xdut.phi1e) v(xdut.phi2) v(xdut.phi2e) v(xdut.clkc) v(vref) v(vbase)
+ v(xdut.inn) v(avdd)
.tran 20n {139.5u+swing*153u}

.control
run
let half = v(avdd)[0] / 2
let ramp = v(xdut.ramp)
let phi1e = v(xdut.phi1e)
let clkc = v(xdut.clkc)

* Error of the ramp and of vbase at each judged strobe, 2 ns before clkc leaves avss (a tenth of
* the supply), against their settled values 5 ns before phi1e falls. The comparator's own kick as
* it decides takes longer than the rest of phi1 to die away in the loop, and it does not bear on
* that decision, so the settled values come from a second run of the same converter with the
* strobes held off. The model takes the error of ramp - vbase, as the comparator sees it, against
* the settled level; the row takes the larger of the two errors in LSB10 of the range.
if swing > 0.5
  let low = v(avdd)[0] / 10
  let judged = 0
  let delay_min = 1
  let delay_max = 0
  let clock_of = vector(400) * 0
  let band_of = vector(400) * 0
  let ramp_of = vector(400) * 0
  let base_of = vector(400) * 0
  let failed = 0
  let k = 6
  while k <= 291
    let band = -1
    if k >= 6 and k <= 68
      let band = 0
    end
    if k >= 76 and k <= 138
      let band = 1
    end
    if k = 140 or k = 141
      let band = 0
    end
    if k >= 166
      let phase = k - 166 - 30 * floor((k - 166) / 30)
      if phase = 1 or phase = 2
        let band = 0
      end
      if phase = 4 or phase = 5
        let band = 1
      end
    end
    if band >= 0
      let edge = k * 1u
      let edge_end = edge + 0.6u
      let ts = -1
      let te = -1
      let tstart = -1
      meas tran ts when clkc = $&half rise=1 from=$&edge to=$&edge_end
      meas tran te when phi1e = $&half fall=1 from=$&edge to=$&edge_end
      meas tran tstart when clkc = $&low rise=1 from=$&edge to=$&edge_end
      if ts < edge or te < ts or tstart < edge
        echo "error: no strobe before the end of phi1 in clock $&k"
        let failed = 1
      else
        let before = tstart - 2n
        meas tran ramp_s find ramp at=$&before
        meas tran base_s find v(vbase) at=$&before
        let clock_of[judged] = k
        let band_of[judged] = band
        let ramp_of[judged] = ramp_s
        let base_of[judged] = base_s
        let delay = ts - edge - 1n
        if delay < delay_min
          let delay_min = delay
        end
        if delay > delay_max
          let delay_max = delay
        end
        let judged = judged + 1
      end
    end
    let k = k + 1
  end
  let strobe_delay_min_ns = 1e9 * delay_min
  let strobe_delay_max_ns = 1e9 * delay_max
  print strobe_delay_min_ns strobe_delay_max_ns

  set first = $curplot
  alter vstrobes dc = 0
  run
  let half = v(avdd)[0] / 2
  let settled_failed = 0
  let clkc_high = vecmax(v(xdut.clkc))
  if clkc_high > half
    echo "error: the settled run strobed the comparator"
    let settled_failed = 1
  end
end

* Steps, settling and the charge dump come from the run without strobes, so that the
* comparator's kick does not sit in the levels read at the end of phi1.
let half = v(avdd)[0] / 2
let ramp = v(xdut.ramp)
let phi1 = v(xdut.phi1)
let phi1e = v(xdut.phi1e)
let phi2 = v(xdut.phi2)
let phi2e = v(xdut.phi2e)

* mean step of each range over its 64 steps
meas tran ramp_025_start find ramp at=5.45u
meas tran ramp_025_end find ramp at=69.45u
meas tran ramp_050_start find ramp at=75.45u
meas tran ramp_050_end find ramp at=139.45u
let step_025_mv = 1000 * (ramp_025_end - ramp_025_start) / 64
let step_050_mv = 1000 * (ramp_050_end - ramp_050_start) / 64
let step_ratio = step_050_mv / step_025_mv
print step_025_mv step_050_mv step_ratio

* settling of the 64th step of the 0.5 V range, from the phi2 edge until the ramp stays within
* 1 % of the step of its value 5 ns before phi2e falls, the step taken from the settled end of
* phi1. The sum switch kicks the ramp as it opens, and that charge belongs to the step, not to
* its settling.
meas tran phi1e_fall when phi1e = $&half fall=1 from=138.3u to=138.7u
meas tran phi2_rise when phi2 = $&half rise=1 from=138.4u to=138.7u
meas tran phi2e_fall when phi2e = $&half fall=1 from=138.7u to=139.1u
let window_end = phi2e_fall - 5n
let step_start = phi1e_fall - 5n
meas tran ramp_before find ramp at=$&step_start
meas tran ramp_final find ramp at=$&window_end
let band = 0.01 * abs(ramp_final - ramp_before)
let outside = abs(ramp - ramp_final) - band
meas tran settled when outside = 0 cross=last from=$&phi2_rise to=$&window_end
let settle_ns = 1e9 * (settled - phi2_rise)
print settle_ns

* charge dump of the 0.5 V range at the phi1 start after step 63, which pulls vref down and
* pushes vbase up
meas tran phi1e_rise when phi1e = $&half rise=1 from=137.9u to=138.2u
let dump_start = phi1e_rise - 1n
let dump_end = phi1e_rise + 200n
meas tran vref_before find v(vref) at=$&dump_start
meas tran vbase_before find v(vbase) at=$&dump_start
meas tran vref_low min v(vref) from=$&dump_start to=$&dump_end
meas tran vbase_high max v(vbase) from=$&dump_start to=$&dump_end
let vref_dip_mv = 1000 * (vref_before - vref_low)
let vbase_dip_mv = 1000 * (vbase_high - vbase_before)
print vref_dip_mv vbase_dip_mv

if swing > 0.5
  let worst = 0
  let count = 0
  let j = 0
  let judged_count = {$first}.judged
  let strobed_failed = {$first}.failed
  while j < judged_count
    let k = {$first}.clock_of[j]
    let band = {$first}.band_of[j]
    let edge = k * 1u
    let edge_end = edge + 0.6u
    let te = -1
    meas tran te when phi1e = $&half fall=1 from=$&edge to=$&edge_end
    if te < edge
      echo "error: no end of phi1 in clock $&k of the settled run"
      let settled_failed = 1
    else
      let settle_at = te - 5n
      meas tran ramp_e find ramp at=$&settle_at
      meas tran base_e find v(vbase) at=$&settle_at
      let ramp_err = {$first}.ramp_of[j] - ramp_e
      let base_err = {$first}.base_of[j] - base_e
      let seen_err = ramp_err - base_err
      let level = ramp_e - base_e
      let lsb10 = 0.25 / 1024
      if band = 1
        let lsb10 = 0.5 / 1024
      end
      let size = max(abs(ramp_err), abs(base_err)) / lsb10
      if size > worst
        let worst = size
      end
      echo "strobe_error $&band $&level $&seen_err $&ramp_err $&base_err"
      let count = count + 1
    end
    let j = j + 1
  end
  let strobe_count = count
  if strobe_count = 148 and strobed_failed = 0 and settled_failed = 0
    let strobe_residue_lsb10 = worst
    print strobe_count strobe_residue_lsb10
  else
    echo "Error: $&strobe_count strobes judged, not 148"
  end
end
.endc

.end
