* Pesra OTA DC gain over the ramp swing, integrator with switching off

.include spice/trim.spice
.param target=0.5

* supplies, references and bias
vavdd avdd 0 {vdd}
vvref vref_source 0 0.5
rvref vref_source vref 1k
cvref vref 0 10p
vvbase vbase_source 0 0.2 ac 1
rvbase vbase_source vbase 1k
cvbase vbase 0 10p
ibias ibias 0 0.5u
rbias ibias 0 100meg
xbias ibias pb_tail pb_out vcm avdd 0 bias

* phases held in phi1, reset open, 0.5 V range
vphi1 phi1 0 {vdd}
vphi1_b phi1_b 0 0
vphi1e phi1e 0 {vdd}
vphi2 phi2 0 0
vphi2e phi2e 0 0
vint_rst int_rst 0 0
vint_rst_b int_rst_b 0 {vdd}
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

xdut vref vbase ramp sum phi1 phi1_b phi1e phi2 phi2e int_rst int_rst_b range range_b
+ trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b pb_tail pb_out avdd 0 integrator

* loads standing in for the sample-and-hold and comparator, since DC figures do not depend on them
cload ramp 0 0.1p
cvcm vcm 0 0.1p

* DC servo on sum: sets ramp to the target at DC, opens above a millihertz
bservo servo 0 v={v(vbase) + 0.05 * tanh(100 * (v(ramp) - target))}
lservo servo sum 1e9
cservo sum 0 1

.control
set units=degrees
foreach t 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.18 0.85
  alterparam target = $t
  reset
  op
  let error = abs(v(ramp) - $t)
  let vos = 1000 * (v(sum) - v(vbase))
  let supply = -1e6 * i(vavdd) * v(avdd)
  ac lin 1 1 1
  let gain = db(v(ramp) / (v(vbase) - v(sum)))
  if op1.error > 1m
    echo "servo missed ramp = $t"
  else
    if $t < 0.19
      let edge_gain_db = gain
      print edge_gain_db
    else
      if $t > 0.81
        let edge_gain_db = gain
        print edge_gain_db
      else
        let dc_gain_db = gain
        print dc_gain_db
      end
    end
    if $t = 0.5
      let offset_mv = op1.vos
      let bias_ota_uw = op1.supply
      print offset_mv bias_ota_uw
    end
  end
  destroy all
end
.endc

.end
