comparator: offset, decision time, kickback, residue, leakage, power and noise on held plates, and the threshold in the converter
.param vbase=0.2 vheld=0.75 vstep=0

* supplies: the load inverter and the bias on their own, so that power_uw is the comparator's
vdd avdd 0 {vdd}
vdl avddl 0 {vdd}
vdb avddb 0 {vdd}

* bias for the held level of the top plates, as in the converter
ibias ibias 0 0.5u
rbias ibias 0 100meg
xbias ibias pb_tail pb_out vcm avddb 0 bias

* strobe of the coming clock generator: up 300 ns after each clock edge, down at the falling edge
vck clkc 0 pulse(0 {vdd} 300n 1n 1n 199n 1u)

* hold capacitors with floating top plates, as in the sample-and-hold. The bottom plates sit on
* the ramp and on vbase. Each run steps the ramp side away from vbase before the first strobe
* (the previous decision) and to the trial value before the second.
vbp rampsrc 0 dc {vbase} pwl(0 {vbase} 20n {vbase} 22n {vbase}) ac 1
rbp rampsrc ramp 1k
vbn basesrc 0 dc {vbase}
rbn basesrc base 1k
xchp inp ramp cap_cmim w=25.8u l=25.8u
xchn inn base cap_cmim w=25.8u l=25.8u
.ic v(inp)={vheld + vstep} v(inn)={vheld}

xdut inp inn clkc comp avdd 0 comparator

* logic input, a minimum inverter and its wire
xl1 compb comp avddl avddl sg13_lv_pmos w=0.3u l=0.13u
xl2 compb comp 0 0 sg13_lv_nmos w=0.15u l=0.13u
cw comp 0 2f

* Noise operating point only. These controlled sources have zero gain in every transient, so
* nothing feeds the floating plates there. For the noise run the first two give the top plates a
* 1 nS path to vcm (a 160 Hz pole with 1 pF), the next two hold op and on at avdd, and the last
* holds the tail capacitor at its level halfway through the integration, each through 1 GH, open
* at every analysed frequency.
gtp inp vcm inp vcm 0
gtn inn vcm inn vcm 0
ghp avdd holdp avdd holdp 0
lhp holdp xdut.op 1n
ghn avdd holdn avdd holdn 0
lhn holdn xdut.on 1n
vtc tcmid 0 0
gtc tcmid holdt tcmid holdt 0
ltc holdt xdut.tc 1n

* Converter blocks for the threshold in the converter. They stand here so that their netlists
* come with the deck, and run only in the second circuit that the control section builds, so
* that the block runs above do not carry them.
.if (0)
xsitu_bias ibias pb_tail pb_out vcm avddb 0 bias
xsitu_clockgen ck ramp_en comp_en ibias phi1 phi1_b phi1e phi2 phi2e clkc avdd 0 clockgen
xsitu_integrator vref vbase ramp sum phi1 phi1_b phi1e phi2 phi2e int_rst int_rst_b range range_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b pb_tail pb_out avdd 0 integrator
xsitu_sample_hold vin vrefs ramp vbase vcm sh_top_b sel_vin sel_vin_b sel_vrefs sel_vrefs_b
+ sh_ramp sh_ramp_b inp inn avdd 0 sample_hold
.endif

.option reltol=1e-5

* the committed trim code, for the converter circuit below. The sed there copies this line into
* situ.inc: a path given through circbyline is lowercased by ngspice, which breaks under a
* folder whose name has capitals.
.include $ROOT/spice/trim.spice

.control
let vsup = @vdd[dc]
let vh = 0.5*vsup
let base = @vbn[dc]
let previous = base - 80m
let held = 0

* held level at this corner, with the top plates on vcm through the noise run's 1 nS
alter @gtp[gain] = 1n
alter @gtn[gain] = 1n
op
let held = v(vcm)
destroy
alterparam vheld = $&held
reset
save v(clkc) v(comp) v(inp) v(inn) v(xdut.op) v(xdut.tc) i(vdd)

* trip point by bisection, with comp low from the first strobe as on a ramp
let failures = 0
let low = -20m
let high = 20m
let vdlow = 0
let vdhigh = 0
let nlow = 0
let nhigh = 0
let k = 0
while k < 12
  let trial = 0.5*(low + high)
  let level = base + trial
  alter @vbp[pwl] = [ 0 $&base 20n $&base 22n $&previous 700n $&previous 702n $&level ]
  tran 2n 1.52u
  meas tran first find v(comp) at=0.499u
  meas tran vp find v(inp) at=1.298u
  meas tran vn find v(inn) at=1.298u
  meas tran second find v(comp) at=1.499u
  if first > vh
    let failures = failures + 1
  end
  if second > vh
    let high = trial
    let vdhigh = vp - vn
    let nhigh = nhigh + 1
  else
    let low = trial
    let vdlow = vp - vn
    let nlow = nlow + 1
  end
  destroy
  let k = k + 1
end
if failures > 0
  echo "Error: the first strobe did not leave comp low"
end
if nlow = 0 or nhigh = 0
  echo "Error: the trip point lies outside the bisection range"
end
let offset_mv = 500*(vdlow + vdhigh)
let trip = 0.5*(low + high)
print offset_mv
rusage cputime

* decisions from comp low at 1 and 0.5 mV past the trip point and from comp high at 0.5 mV
* below it; power and kick over the two strobes after the first decision
let power = 0
let kick = 0
let tintegration = 0
let tcmid = 0
let runs = 0
while runs < 3
  if runs = 0
    let start = previous
    let level = base + trip + 1m
    let length = 4u
  end
  if runs = 1
    let level = base + trip + 0.5m
    let length = 1.52u
  end
  if runs = 2
    let start = base + 80m
    let level = base + trip - 0.5m
  end
  alter @vbp[pwl] = [ 0 $&base 20n $&base 22n $&start 700n $&start 702n $&level ]
  tran 1n $&length
  meas tran vp find v(inp) at=1.298u
  meas tran vn find v(inn) at=1.298u
  meas tran ck when v(clkc)=$&vh rise=2
  let tc = -1
  if runs < 2
    meas tran tc when v(comp)=$&vh rise=1 from=1.298u
  else
    meas tran tc when v(comp)=$&vh fall=1 from=1.298u
  end
  meas tran last find v(comp) at=1.499u
  if ck < 0 or tc < 0 or (runs < 2 and last < vh) or (runs = 2 and last > vh)
    echo "Error: comp did not take the decision of the second strobe"
  end
  let overdrive_mv = (vp - vn)*1e3 - offset_mv
  if runs = 0
    let ti = -1
    meas tran ti when v(xdut.op)=$&vh fall=1 from=1.298u
    let tintegration = ti - ck
    let halfway = ck + 0.5*tintegration
    meas tran tchalf find v(xdut.tc) at=$&halfway
    let tcmid = tchalf
    meas tran iavg avg i(vdd) from=1.9u to=3.9u
    let power = -iavg*vsup
    meas tran ipmin min v(inp) from=1.298u to=2.29u
    meas tran ipmax max v(inp) from=1.298u to=2.29u
    meas tran inmin min v(inn) from=1.298u to=2.29u
    meas tran inmax max v(inn) from=1.298u to=2.29u
    let kick = max(max(abs(ipmin - vp), abs(ipmax - vp)), max(abs(inmin - vn), abs(inmax - vn)))
    let decision_ns = (tc - ck)*1e9
    print overdrive_mv decision_ns
  end
  if runs = 1
    let decision_500uv_ns = (tc - ck)*1e9
    print overdrive_mv decision_500uv_ns
  end
  if runs = 2
    let decision_500uv_fall_ns = (tc - ck)*1e9
    print overdrive_mv decision_500uv_fall_ns
  end
  destroy
  let runs = runs + 1
end
let power_uw = power*1e6
print power_uw

* kickback with inp far below inn, as early in a ramp
let level = base - 0.45
alter @vbp[pwl] = [ 0 $&base 20n $&base 22n $&level 700n $&level 702n $&level ]
tran 2n 2.3u
meas tran vp find v(inp) at=1.298u
meas tran vn find v(inn) at=1.298u
meas tran ipmin min v(inp) from=1.298u to=2.29u
meas tran ipmax max v(inp) from=1.298u to=2.29u
meas tran inmin min v(inn) from=1.298u to=2.29u
meas tran inmax max v(inn) from=1.298u to=2.29u
let excursion = max(max(abs(ipmin - vp), abs(ipmax - vp)), max(abs(inmin - vn), abs(inmax - vn)))
if excursion > kick
  let kick = excursion
end
let kick_mv = kick*1e3
print kick_mv
rusage cputime
destroy

* Net charge that the strobes leave on the held plates, near the trip point and far from it. Each
* level runs twice over the same four clocks, once strobed and once with clkc held low, and the
* residue is the difference of the two drifts of inp - inn, a decision. Gate and junction leakage
* of the plates is in both runs and drops out. The quiet run starts from the operating point at
* its level with inp - inn already held, because the tail floats while clkc is low: stepped like
* the strobed run, it creeps up for microseconds and drags the gates through the pair's
* capacitance by more than the leakage. The tolerances resolve a fraction of a microvolt.
* Leakage is the larger drift of one plate in the strobed run far below, on 1 pF.
setplot const
let residue_near = 0
let residue_far = 0
let idle_drift = 0
let leakage = 0
let strobed_drift = 0
let quiet_drift = 0
let run = 0
while run < 4
  if run = 0
    let level = base + trip - 1m
  end
  if run = 1
    let level = base + trip + 1m
  end
  if run = 2
    let level = base - 0.45
  end
  if run = 3
    let level = base + 30m
  end

  option reltol=1e-6 abstol=1e-15 vntol=1e-9
  alter @vbp[pwl] = [ 0 $&base 20n $&base 22n $&level 700n $&level 702n $&level ]
  tran 5n 5.3u
  let held_difference = v(inp) - v(inn)
  meas tran before find held_difference at=1.298u
  meas tran after find held_difference at=5.298u
  let strobed_drift = after - before
  if run = 2
    meas tran pbefore find v(inp) at=1.298u
    meas tran pafter find v(inp) at=5.298u
    meas tran nbefore find v(inn) at=1.298u
    meas tran nafter find v(inn) at=5.298u
    let leakage = 1p*max(abs(pafter - pbefore), abs(nafter - nbefore))/4u
  end
  destroy

  let step = level - base
  alterparam vstep = $&step
  reset
  option reltol=1e-6 abstol=1e-15 vntol=1e-9
  save v(inp) v(inn)
  alter @vbp[pwl] = [ 0 $&level 20n $&level ]
  alter @vck[pulse] = [ 0 0 300n 1n 1n 199n 1u ]
  tran 5n 5.3u
  let held_difference = v(inp) - v(inn)
  meas tran before find held_difference at=1.298u
  meas tran after find held_difference at=5.298u
  let quiet_drift = after - before
  destroy
  alterparam vstep = 0
  reset
  save v(clkc) v(comp) v(inp) v(inn) v(xdut.op) v(xdut.tc) i(vdd)

  let drift = abs(strobed_drift - quiet_drift)/4
  if run < 2 and drift > residue_near
    let residue_near = drift
  end
  if run > 1 and drift > residue_far
    let residue_far = drift
  end
  if abs(quiet_drift)/4 > idle_drift
    let idle_drift = abs(quiet_drift)/4
  end
  let run = run + 1
end
option reltol=1e-5 abstol=1e-12 vntol=1e-6
let residue_near_uv = residue_near*1e6
let residue_far_uv = residue_far*1e6
let residue_uv = max(residue_near_uv, residue_far_uv)
let idle_drift_uv = idle_drift*1e6
let leakage_pa = leakage*1e12
print residue_near_uv residue_far_uv residue_uv idle_drift_uv leakage_pa
rusage cputime
set integration = "$&tintegration"
set tail_halfway = "$&tcmid"
delete all

* start of evaluation, clkc high with op and on at avdd and the tail capacitor halfway
alter vck dc = $&vsup
alter @gtp[gain] = 1n
alter @gtn[gain] = 1n
alter @ghp[gain] = 1
alter @ghn[gain] = 1
alter @gtc[gain] = 1
alter vtc dc = $tail_halfway
alter lhp 1e9
alter lhn 1e9
alter ltc 1e9
op
if v(xdut.xp) > vsup - 0.2 or v(xdut.tail) > 0.7
  echo "Error: the noise operating point is not in evaluation"
end
destroy

* An estimate, since ngspice has no periodic noise analysis: the input-referred density halfway
* through the integration, weighted by sinc^2 of an integration over the measured time from the
* strobe to op at mid-supply. The tail capacitor charges as the pair discharges op and on, and the
* pair's current falls by about half over the integration, so the density at its start would
* read low. The input is the ramp-side bottom plate.
noise v(xdut.op, xdut.on) vbp dec 20 1k 10g
setplot noise1
let tint = $integration
let f = real(frequency)
let x = pi*f*tint
let g = inoise_spectrum^2*(sin(x)/x)^2
let n = length(f)
let band = 0.5*(g[1,n-1] + g[0,n-2])*(f[1,n-1] - f[0,n-2])
let noise_uv = sqrt(mean(band)*(n - 1))*1e6
let integration_ns = tint*1e9
print integration_ns noise_uv
rusage cputime
destroy
* Threshold in the converter: the comparator on the real sample-and-hold, strobed by the clock
* generator, while the integrator ramps through the held level in the 0.25 V range. It runs as a
* second circuit on this deck's models and cells.
shell sed -n -e /^[.]lib/wsitu.inc -e /^[.]include/wsitu.inc -e /^[.]temp/wsitu.inc -e /^[.]param/wsitu.inc -e /^[.]option/wsitu.inc *.sp
set noglob
circbyline comparator in the converter
circbyline .include situ.inc
circbyline vavdd avdd 0 { vdd }
circbyline vvref vref_source 0 0.5
circbyline rvref vref_source vref 1k
circbyline cvref vref 0 10p
circbyline vvbase vbase_source 0 0.2
circbyline rvbase vbase_source vbase 1k
circbyline cvbase vbase 0 10p
circbyline ibias ibias 0 0.5u
circbyline rbias ibias 0 100meg
circbyline vvin vin_source 0 0.4
circbyline rvin vin_source vin 10k
circbyline vvrefs vrefs_source 0 0.2
circbyline rvrefs vrefs_source vrefs 10k
circbyline vclk clk 0 pulse(0 { vdd } 1u 2n 2n 498n 1u)
* logic outputs 2 ns after the clock edges: hold at 1 us, connect at 2 us, release at 3 us
circbyline vsh_top_b sh_top_b 0 pwl(0 0 1.002u 0 1.004u { vdd })
circbyline vsel_vrefs sel_vrefs 0 pwl(0 { vdd } 2.002u { vdd } 2.004u 0)
circbyline vsel_vrefs_b sel_vrefs_b 0 pwl(0 0 2.002u 0 2.004u { vdd })
circbyline vsh_ramp sh_ramp 0 pwl(0 0 2.002u 0 2.004u { vdd })
circbyline vsh_ramp_b sh_ramp_b 0 pwl(0 { vdd } 2.002u { vdd } 2.004u 0)
circbyline vint_rst int_rst 0 pwl(0 { vdd } 3.002u { vdd } 3.004u 0)
circbyline vint_rst_b int_rst_b 0 pwl(0 0 3.002u 0 3.004u { vdd })
circbyline vcomp_en comp_en 0 pwl(0 0 3.002u 0 3.004u { vdd })
circbyline vramp_en ramp_en 0 pwl(0 0 4.002u 0 4.004u { vdd })
circbyline vsel_vin sel_vin 0 0
circbyline vsel_vin_b sel_vin_b 0 { vdd }
circbyline vrange range 0 0
circbyline vrange_b range_b 0 { vdd }
circbyline vtrim0 trim0 0 { trim_b0 * vdd }
circbyline vtrim1 trim1 0 { trim_b1 * vdd }
circbyline vtrim2 trim2 0 { trim_b2 * vdd }
circbyline vtrim3 trim3 0 { trim_b3 * vdd }
circbyline vtrim0_b trim0_b 0 { (1 - trim_b0) * vdd }
circbyline vtrim1_b trim1_b 0 { (1 - trim_b1) * vdd }
circbyline vtrim2_b trim2_b 0 { (1 - trim_b2) * vdd }
circbyline vtrim3_b trim3_b 0 { (1 - trim_b3) * vdd }
circbyline xbias ibias pb_tail pb_out vcm avdd 0 bias
circbyline xclockgen clk ramp_en comp_en ibias phi1 phi1_b phi1e phi2 phi2e clkc avdd 0 clockgen
circbyline xintegrator vref vbase ramp sum phi1 phi1_b phi1e phi2 phi2e int_rst int_rst_b range range_b trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b pb_tail pb_out avdd 0 integrator
circbyline xsample_hold vin vrefs ramp vbase vcm sh_top_b sel_vin sel_vin_b sel_vrefs sel_vrefs_b sh_ramp sh_ramp_b inp inn avdd 0 sample_hold
circbyline xcomparator inp inn clkc comp avdd 0 comparator
circbyline cwire_ramp ramp 0 15f
circbyline cwire_vcm vcm 0 10f
circbyline cwire_clkc clkc 0 5f
circbyline cwire_comp comp 0 5f
circbyline ccomp_load comp 0 2f
circbyline .end
unset noglob

* The first pass holds vrefs 1 mV above the ideal-source trip point and must see three steps
* before it trips; the threshold lies between the residue at the last strobe that left comp low
* and the one that set it. Each later pass moves vrefs so that the middle of that bracket falls
* on the fourth strobe, which halves it. The residue is read 2 ns before clkc crosses mid-supply,
* as the converter's measurement does. The held plates follow vrefs with a gain of about 0.975.
setplot const
let low = -1
let high = 1
let refs = base + 1e-3*offset_mv + 1m
let placed_refs = 0
let placed_residue = 0
let attempts = 0
let pass = 0
while pass < 3
  alter vvrefs dc = $&refs
  save v(clkc) v(comp) v(inp) v(inn)
  stop when time > 3.5u when v(comp) > $&vh
  tran 20n 16u
  delete all
  let points = length(time)
  let tend = time[points - 1]
  let comp_end = v(comp)[points - 1]
  let strobes = floor((tend - 3u)/1u)
  let redo = 0
  if comp_end < vh
    let refs = refs - 8m
    let redo = 1
  end
  if pass = 0 and redo = 0 and strobes < 3
    let refs = refs + 5m
    let redo = 1
  end
  if redo = 1
    let attempts = attempts + 1
    if attempts > 4
      echo "Error: no pass in the converter tripped after three steps"
      break
    end
    destroy
    continue
  end
  let held_difference = v(inp) - v(inn)
  let j = 0
  while j <= strobes
    let from = 3u + j*1u
    meas tran tstrobe when v(clkc)=$&vh rise=1 from=$&from
    let tread = tstrobe - 2n
    meas tran residue find held_difference at=$&tread
    if j < strobes and residue > low
      let low = residue
    end
    if j = strobes and residue < high
      let high = residue
    end
    if j = 3
      let placed_residue = residue
      let placed_refs = refs
    end
    echo "pass $&pass strobe $&j residue $&residue"
    let j = j + 1
  end
  destroy
  let refs = placed_refs + (placed_residue - 0.5*(low + high))/0.975
  let pass = pass + 1
end
if low >= high
  echo "Error: the passes in the converter do not agree on one threshold"
end
let threshold_mv = 500*(low + high)
let threshold_span_mv = 1000*(high - low)
print threshold_mv threshold_span_mv
rusage cputime
.endc
.end
