* Pesra hold: sample-and-hold with bias, clockgen and comparator, sampled after a full-scale kick and held while the comparator strobes
.param target=0 strobes=10
.param sampled={target > 0.4 ? 0.30 : (target > 0 ? 0.80 : 0.30)}

* supplies, references and bias
vavdd avdd 0 {vdd}
vvbase vbase_source 0 0.2
rvbase vbase_source vbase 1k
cvbase vbase 0 10p
ibias ibias 0 0.5u
rbias ibias 0 100meg
xbias ibias pb_tail pb_out vcm avdd 0 bias
cwire_vcm vcm 0 10f

* The bottom plate sits on the ramp for a 10-clock conversion that ends at 0.8 V, goes back to
* vrefs together with the top plates to vcm, and is sampled 4 clocks later, as when a start
* follows a full-scale conversion. The ramp then holds still, at 0.2 V or at the level that
* puts inp near target. Its source stands in for the integrator output. A low target samples
* 0.8 V, so that the ramp it needs stays near vbase, as at the start of a full-scale signal.
vramp ramp_source 0 pwl(0 0.2 4.5u 0.2 14.5u 0.8 15.5u 0.8 16u 0.2)
rramp ramp_source ramp 1k
cwire_ramp ramp 0 15f
vvrefs vrefs_source 0 {sampled}
rvrefs vrefs_source vrefs 10k
vvin vin_source 0 0.4
rvin vin_source vin 10k

* clock, rising at every whole microsecond
vclk clk 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)

* logic outputs, 2 ns after the rising clock edge: hold at 2 us, connect at 3, release at 4,
* done at 15, then hold at 19, connect at 20, and release at 21 for the held strobes
vsh_top_b sh_top_b 0 pwl(0 0 2.002u 0 2.004u {vdd} 15.002u {vdd} 15.004u 0 19.002u 0 19.004u {vdd})
vsel_vrefs sel_vrefs 0 pwl(0 {vdd} 3.002u {vdd} 3.004u 0 15.002u 0 15.004u {vdd} 20.002u {vdd} 20.004u 0)
vsel_vrefs_b sel_vrefs_b 0 pwl(0 0 3.002u 0 3.004u {vdd} 15.002u {vdd} 15.004u 0 20.002u 0 20.004u {vdd})
vsh_ramp sh_ramp 0 pwl(0 0 3.002u 0 3.004u {vdd} 15.002u {vdd} 15.004u 0 20.002u 0 20.004u {vdd})
vsh_ramp_b sh_ramp_b 0 pwl(0 {vdd} 3.002u {vdd} 3.004u 0 15.002u 0 15.004u {vdd} 20.002u {vdd} 20.004u 0)
vcomp_en comp_en 0 pwl(0 0 4.002u 0 4.004u {vdd} 15.002u {vdd} 15.004u 0 21.002u 0 21.004u {vdd})
vsel_vin sel_vin 0 0
vsel_vin_b sel_vin_b 0 {vdd}
vramp_en ramp_en 0 0

* blocks, with the wires of the analog top
xclockgen clk ramp_en comp_en ibias phi1 phi1_b phi1e phi2 phi2e clkc avdd 0 clockgen
xsample_hold vin vrefs ramp vbase vcm sh_top_b sel_vin sel_vin_b sel_vrefs sel_vrefs_b
+ sh_ramp sh_ramp_b inp inn avdd 0 sample_hold
xcomparator inp inn clkc comp avdd 0 comparator
cwire_clkc clkc 0 5f
cwire_comp comp 0 5f
ccomp_load comp 0 2f

* parameters read by the control section
vtarget target_value 0 {target}
rtarget target_value 0 1meg
vstrobes strobes_value 0 {strobes}
rstrobes strobes_value 0 1meg

* At the default trtol of 7 the simulator stopped with "timestep too small" as a strobe ended,
* 68 and 260 us into the 400-strobe holds at fast_hot; trtol 1 takes the steps that carry it
* through.
.options reltol=1e-5 vntol=1e-6 trtol=1

.control
save v(inp) v(inn) v(vcm) v(xsample_hold.bp) v(vrefs_source) v(ramp)
op
let vcm_op = v(vcm)
let target = @vtarget[dc]
let strobes = @vstrobes[dc]
let sampled = @vvrefs[dc]

* ramp level for the held strobes, from CH/(CH + Cpar) of about 0.95
let hold_level = 0.2
if target > 0
  let hold_level = sampled - (vcm_op - target) / 0.95
end
let stop = 21u + strobes * 1u
let last_read = stop - 5n
set last_value = "$&last_read"
alter @vramp[pwl] = [ 0 0.2 4.5u 0.2 14.5u 0.8 15.5u 0.8 16u $&hold_level ]
tran 20n $&stop

* settling at the second hold, 5 ns before it
meas tran vcm_hold find v(vcm) at=18.995u
meas tran inp_hold find v(inp) at=18.995u
meas tran inn_hold find v(inn) at=18.995u
meas tran bottom_hold find v(xsample_hold.bp) at=18.995u
meas tran vrefs_hold find v(vrefs_source) at=18.995u
let vcm_v = op1.vcm_op
let vcm_sag_uv = 1e6 * (vcm_hold - vcm_v)
let top_settle_uv = 1e6 * (inp_hold - inn_hold)
let bottom_settle_uv = 1e6 * (bottom_hold - vrefs_hold)
print vcm_v vcm_sag_uv top_settle_uv bottom_settle_uv

* inp - inn 5 ns before each clock edge: before the first held strobe, before the sixth, and
* at the end
meas tran inp_first find v(inp) at=20.995u
meas tran inn_first find v(inn) at=20.995u
meas tran inp_sixth find v(inp) at=25.995u
meas tran inn_sixth find v(inn) at=25.995u
meas tran inp_last find v(inp) at=$last_value
meas tran inn_last find v(inn) at=$last_value
let inp_v = inp_first
let pedestal_uv = 1e6 * ((inp_sixth - inn_sixth) - (inp_first - inn_first))
let droop_uv = 1e6 * ((inp_last - inn_last) - (inp_first - inn_first))
let common_droop_uv = 1e6 * (0.5 * (inp_last + inn_last) - 0.5 * (inp_first + inn_first))
let hold_us = 1e6 * ($last_value - 19.002u)
print inp_v pedestal_uv droop_uv common_droop_uv hold_us
.endc

.end
