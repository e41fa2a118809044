* Pesra integrator loop gain, broken at the OTA output

.include spice/trim.spice
.param ramp_config=1 servo_r=1 target=0.5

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

* ramp configuration: phi2 with both Cs units on sum; reset configuration: int_rst in phi1
vphi1 phi1 0 {(1 - ramp_config) * vdd}
vphi1_b phi1_b 0 {ramp_config * vdd}
vphi1e phi1e 0 {(1 - ramp_config) * vdd}
vphi2 phi2 0 {ramp_config * vdd}
vphi2e phi2e 0 {ramp_config * vdd}
vint_rst int_rst 0 {(1 - ramp_config) * vdd}
vint_rst_b int_rst_b 0 {ramp_config * vdd}
vrange range 0 {vdd}
vrange_b range_b 0 0
vtrim0 trim0 0 {trim_b0 * vdd}
vtrim1 trim1 0 {trim_b1 * vdd}
vtrim2 trim2 0 {trim_b2 * vdd}
vtrim3 trim3 0 {trim_b3 * vdd}
vtrim0_b trim0_b 0 {(1 - trim_b0) * vdd}
vtrim1_b trim1_b 0 {(1 - trim_b1) * vdd}
vtrim2_b trim2_b 0 {(1 - trim_b2) * vdd}
vtrim3_b trim3_b 0 {(1 - trim_b3) * vdd}

* The OTA inside the integrator is left unbiased (gates of its current sources at avdd) and a
* second copy of the same cell closes the loop through the probe, because the OTA output and
* ramp are one net inside the integrator. The idle copy adds its input and output capacitance,
* about 0.1 pF on sum and 50 fF on ramp, so the margin read here is slightly pessimistic.
xdut vref vbase ramp sum phi1 phi1_b phi1e phi2 phi2e int_rst int_rst_b range range_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b avdd avdd avdd 0 integrator
xota vbase sum out pb_tail pb_out avdd 0 ota_probe

* the probe's OTA from its schematic, a fixture, since the drawn core is one flat netlist
.subckt ota_probe inp inn out pb_tail pb_out avdd avss
.include $ROOT/build/netlist/ota.spice
.ends ota_probe

* probe: series voltage and shunt current injection
vprobe ramp out dc 0 ac 1
iprobe 0 ramp dc 0 ac 0

* next stage: the sample-and-hold holding with its bottom plate on ramp, as while ramping and in
* the connect clock of reset, with the comparator's input load on its top plates
vvin vin_source 0 0.4
rvin vin_source vin 10k
vvrefs vrefs_source 0 0.27
rvrefs vrefs_source vrefs 10k
vsh_top_b sh_top_b 0 {vdd}
vsel_vin sel_vin 0 0
vsel_vin_b sel_vin_b 0 {vdd}
vsel_vrefs sel_vrefs 0 0
vsel_vrefs_b sel_vrefs_b 0 {vdd}
vsh_ramp sh_ramp 0 {vdd}
vsh_ramp_b sh_ramp_b 0 0
xsample_hold vin vrefs ramp vbase vcm sh_top_b sel_vin sel_vin_b sel_vrefs sel_vrefs_b
+ sh_ramp sh_ramp_b inp inn avdd 0 sample_hold
cinp inp 0 10f
cinn inn 0 10f

* The held top plates have only leakage to set their DC level, so gmin and source stepping failed
* at slow_cold and the transient fallback left a different operating point in the reset
* configuration. A held level of 1 V through 100 Gohm gives them a DC path; at 1 kHz and above
* 1 pF is below 0.2 Gohm, so the loop gain does not see it.
vhold hold 0 1
rhold_p inp hold 100g
rhold_n inn hold 100g

* DC servo on sum for the ramp configuration, disconnected in reset
bservo servo 0 v={v(vbase) + 0.05 * tanh(100 * (v(ramp) - target))}
lservo servo servo_l 1e9
rservo servo_l sum {servo_r}

.control
set units=degrees
foreach config 1 0
  if $config = 1
    alterparam ramp_config = 1
    alterparam servo_r = 1
  else
    alterparam ramp_config = 0
    alterparam servo_r = 1e15
  end
  reset
  op
  print v(ramp) v(sum)
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1k 100meg
  let tv = -v(out) / v(ramp)
  set voltage_run = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 100meg
  let iv = -i(vprobe)
  let ti = -iv / (iv + 1)
  let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = cph(loop)
  meas ac unity_gain_hz when loop_db = 0
  meas ac loop_phase_deg find loop_phase at = unity_gain_hz
  let phase_margin_deg = 180 + loop_phase_deg
  let unity_gain_mhz = unity_gain_hz / 1e6
  print phase_margin_deg unity_gain_mhz
  destroy all
end
.endc

.end
