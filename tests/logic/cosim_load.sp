pesra_logic load check through d_cosim

* The build runs this deck beside a copy of pesra_logic whose library path has capitals,
* because d_cosim only prints a message when it cannot load the library and the run goes on.

.param vdd=1.2
.include pesra_logic.spice

vclk clk 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
vrst rst_n 0 pwl(0 0 1.2u 0 1.202u {vdd})
vstart start 0 pwl(0 0 2.2u 0 2.202u {vdd} 3.2u {vdd} 3.202u 0)
vrange range 0 {vdd}

* trim 0010 reads differently with its bits reversed
vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0
vtrim3 trim3 0 0

* The start edge is at 2.5 us, and clock k of the conversion falls at k + 2 us. A trip read
* in clock 17 ends the reference ramp on 10 counts, and one read in clock 79 ends the signal
* ramp on 55, so the code is 45 (00101101) and valid rises at 81.5 us.
vcomp comp 0 pwl(0 0 18.7u 0 18.702u {vdd} 19.3u {vdd} 19.302u 0
+ 80.7u 0 80.702u {vdd} 81.3u {vdd} 81.302u 0)

xlogic clk rst_n start range trim0 trim1 trim2 trim3 comp
+ code0 code1 code2 code3 code4 code5 code6 code7 valid error busy
+ sh_top_b sel_vin sel_vin_b sel_vrefs sel_vrefs_b sh_ramp sh_ramp_b int_rst int_rst_b ramp_en comp_en
+ range_q range_qb trim_q0 trim_q1 trim_q2 trim_q3 trim_qb0 trim_qb1 trim_qb2 trim_qb3
+ pesra_logic

.control
set num_threads=1
tran 10n 84u
let failures = 0

* Levels are judged at 90 % and 10 % of vdd. A measure that finds no event leaves the
* level at 0.6 V, which fails either way.

* idle from time zero, through reset, up to the start edge
set idle_high = ( sel_vin_b sel_vrefs sh_ramp_b int_rst range_qb trim_qb0 trim_qb1 trim_qb2 trim_qb3 )
set idle_low = ( code0 code1 code2 code3 code4 code5 code6 code7 valid error busy sh_top_b sel_vin sel_vrefs_b sh_ramp int_rst_b ramp_en comp_en range_q trim_q0 trim_q1 trim_q2 trim_q3 )
foreach node $idle_high
  let wave = v($node)
  let first = wave[0]
  let second = wave[1]
  let level = 0.6
  meas tran level min v($node) from=0 to=2.4u
  if first < 1.08 or second < 1.08 or level < 1.08
    echo "cosim_load: $node is not high from time zero"
    let failures = failures + 1
  end
end
foreach node $idle_low
  let wave = v($node)
  let first = wave[0]
  let second = wave[1]
  let level = 0.6
  meas tran level max v($node) from=0 to=2.4u
  if first > 0.12 or second > 0.12 or level > 0.12
    echo "cosim_load: $node is not low from time zero"
    let failures = failures + 1
  end
end

* sampling vrefs with range 1 and trim 0010 registered, 4.9 us
foreach node busy range_q trim_q1 trim_qb0 trim_qb2 trim_qb3 sel_vrefs sel_vin_b sh_ramp_b int_rst
  let level = 0.6
  meas tran level find v($node) at=4.9u
  if level < 1.08
    echo "cosim_load: $node low while sampling vrefs"
    let failures = failures + 1
  end
end
foreach node range_qb trim_q0 trim_q2 trim_q3 trim_qb1 sh_top_b sel_vin sel_vrefs_b sh_ramp int_rst_b ramp_en comp_en valid error
  let level = 0.6
  meas tran level find v($node) at=4.9u
  if level > 0.12
    echo "cosim_load: $node high while sampling vrefs"
    let failures = failures + 1
  end
end

* connect, 7 us
foreach node sh_top_b sh_ramp sel_vin_b sel_vrefs_b int_rst
  let level = 0.6
  meas tran level find v($node) at=7u
  if level < 1.08
    echo "cosim_load: $node low at connect"
    let failures = failures + 1
  end
end
foreach node sel_vin sel_vrefs sh_ramp_b int_rst_b ramp_en comp_en
  let level = 0.6
  meas tran level find v($node) at=7u
  if level > 0.12
    echo "cosim_load: $node high at connect"
    let failures = failures + 1
  end
end

* reference ramp, 12 us
foreach node sh_top_b sh_ramp int_rst_b ramp_en comp_en sel_vin_b sel_vrefs_b
  let level = 0.6
  meas tran level find v($node) at=12u
  if level < 1.08
    echo "cosim_load: $node low in the reference ramp"
    let failures = failures + 1
  end
end
foreach node int_rst sh_ramp_b sel_vin sel_vrefs
  let level = 0.6
  meas tran level find v($node) at=12u
  if level > 0.12
    echo "cosim_load: $node high in the reference ramp"
    let failures = failures + 1
  end
end

* sampling vin, 21 us
foreach node busy sel_vin sel_vrefs_b sh_ramp_b int_rst
  let level = 0.6
  meas tran level find v($node) at=21u
  if level < 1.08
    echo "cosim_load: $node low while sampling vin"
    let failures = failures + 1
  end
end
foreach node sh_top_b sel_vin_b sel_vrefs sh_ramp int_rst_b ramp_en comp_en
  let level = 0.6
  meas tran level find v($node) at=21u
  if level > 0.12
    echo "cosim_load: $node high while sampling vin"
    let failures = failures + 1
  end
end

* done with code 45, back to tracking, 83 us
foreach node valid code0 code2 code3 code5 range_q trim_q1 trim_qb0 trim_qb2 trim_qb3 sel_vrefs sel_vin_b sh_ramp_b int_rst
  let level = 0.6
  meas tran level find v($node) at=83u
  if level < 1.08
    echo "cosim_load: $node low after the conversion"
    let failures = failures + 1
  end
end
foreach node busy error code1 code4 code6 code7 range_qb trim_q0 trim_q2 trim_q3 trim_qb1 sh_top_b sel_vin sel_vrefs_b sh_ramp int_rst_b ramp_en comp_en
  let level = 0.6
  meas tran level find v($node) at=83u
  if level > 0.12
    echo "cosim_load: $node high after the conversion"
    let failures = failures + 1
  end
end

if failures = 0
  echo "cosim_load: PASS"
else
  echo "cosim_load: FAIL"
end
quit
.endc
.end
