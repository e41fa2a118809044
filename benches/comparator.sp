comparator: trip point, decision time, kickback, power and input noise
.param vcm=0.75 vbase=0.2

* supplies, the load inverter on its own so that power_uw is the comparator's
vdd avdd 0 {vdd}
vdl avddl 0 {vdd}

* strobe with 2 ns edges, 480 ns high every microsecond
vck ck0 0 dc 0 pulse(0 {vdd} 100n 2n 2n 478n 1u)
rck ck0 clkc 500
cck clkc 0 5f

* hold capacitors with floating top plates, as in the sample-and-hold. The bottom plates
* sit on the ramp and on vbase. Each run steps the ramp side away from vbase before the
* first strobe (the previous decision) and to the trial value before the second.
vbp rampsrc 0 dc {vbase} pwl(0 {vbase} 20n {vbase} 22n {vbase}) ac 1
rbp rampsrc ramp 1k
vbn basesrc 0 dc {vbase}
rbn basesrc base 1k
xchp inp ramp cap_cmim w=25.8u l=25.8u
xchn inn base cap_cmim w=25.8u l=25.8u
.ic v(inp)={vcm} v(inn)={vcm}

xdut inp inn clkc comp avdd 0 comparator

* logic input, a minimum inverter and its wire
xl1 compb comp avddl avddl sg13_lv_pmos w=0.3u l=0.13u
xl2 compb comp 0 0 sg13_lv_nmos w=0.15u l=0.13u
cw comp 0 2f

* Noise operating point only. These controlled sources have zero gain in every transient,
* so nothing feeds the floating plates there. For the noise run the first two give the top
* plates a 1 nS DC path (a 160 Hz pole with 1 pF) and the others hold op and on at avdd
* through 1 GH, open at every analysed frequency, as at the start of evaluation.
vcm cm 0 {vcm}
gtp inp cm inp cm 0
gtn inn cm inn cm 0
ghp avdd holdp avdd holdp 0
lhp holdp xdut.op 1n
ghn avdd holdn avdd holdn 0
lhn holdn xdut.on 1n

.option reltol=1e-5

.control
save v(clkc) v(comp) v(inp) v(inn) v(xdut.op) i(vdd)
let vsup = @vdd[dc]
let vh = 0.5*vsup
let base = @vbn[dc]
let previous = base - 80m
let failures = 0

* trip point by bisection, with comp low from the first strobe as on a ramp
let low = -40m
let high = 40m
let vdlow = 0
let vdhigh = 0
let nlow = 0
let nhigh = 0
let k = 0
while k < 13
  let trial = 0.5*(low + high)
  let level = base + trial
  alter @vbp[pwl] = [ 0 $&base 20n $&base 22n $&previous 700n $&previous 702n $&level ]
  tran 0.2n 1.56u
  meas tran first find v(comp) at=1u
  meas tran vp find v(inp) at=1.09u
  meas tran vn find v(inn) at=1.09u
  meas tran second find v(comp) at=1.55u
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
  echo "error: the first strobe did not leave comp low"
end
if nlow = 0 or nhigh = 0
  echo "error: the trip point lies outside the bisection range"
end
let offset_mv = 500*(vdlow + vdhigh)
let trip = 0.5*(low + high)
print offset_mv

* decision from comp low at 1 and 0.5 mV past the trip point, power over the last two strobes
let overdrive = 1m
let power = 0
let kick = 0
let tintegration = 0
let runs = 0
while runs < 2
  let level = base + trip + overdrive
  alter @vbp[pwl] = [ 0 $&base 20n $&base 22n $&previous 700n $&previous 702n $&level ]
  tran 0.2n 4u
  meas tran vp find v(inp) at=1.09u
  meas tran vn find v(inn) at=1.09u
  let ck = -1
  meas tran ck when v(clkc)=$&vh rise=2
  let tc = -1
  meas tran tc when v(comp)=$&vh rise=1 from=1.09u
  let ti = -1
  meas tran ti when v(xdut.op)=$&vh fall=1 from=1.09u
  meas tran last find v(comp) at=3.9u
  meas tran ipmin min v(inp) from=1.09u to=2.09u
  meas tran ipmax max v(inp) from=1.09u to=2.09u
  meas tran inmin min v(inn) from=1.09u to=2.09u
  meas tran inmax max v(inn) from=1.09u to=2.09u
  meas tran iavg avg i(vdd) from=1.9u to=3.9u
  if ck < 0 or tc < 0 or ti < 0 or last < vh
    echo "error: comp did not rise at the second strobe or fell later"
  end
  let excursion = max(max(abs(ipmin - vp), abs(ipmax - vp)), max(abs(inmin - vn), abs(inmax - vn)))
  let overdrive_mv = (vp - vn)*1e3 - offset_mv
  if runs = 0
    let decision_ns = (tc - ck)*1e9
    let tintegration = ti - ck
    let power = -iavg*vsup
    let kick = excursion
    print overdrive_mv decision_ns
  else
    let decision_500uv_ns = (tc - ck)*1e9
    print overdrive_mv decision_500uv_ns
    if excursion > kick
      let kick = excursion
    end
  end
  destroy
  let overdrive = 0.5m
  let runs = runs + 1
end
let power_uw = power*1e6
print power_uw

* kickback with inp far below inn, as early in a ramp
let level = base - 0.45
alter @vbp[pwl] = [ 0 $&base 20n $&base 22n $&base 700n $&base 702n $&level ]
tran 0.2n 2u
meas tran vp find v(inp) at=1.09u
meas tran vn find v(inn) at=1.09u
meas tran ipmin min v(inp) from=1.09u to=2u
meas tran ipmax max v(inp) from=1.09u to=2u
meas tran inmin min v(inn) from=1.09u to=2u
meas tran inmax max v(inn) from=1.09u to=2u
let excursion = max(max(abs(ipmin - vp), abs(ipmax - vp)), max(abs(inmin - vn), abs(inmax - vn)))
if excursion > kick
  let kick = excursion
end
let kick_mv = kick*1e3
print kick_mv
set integration = "$&tintegration"
destroy
delete all

* start of evaluation, clkc high with op and on at avdd
alter vck dc = $&vsup
alter @gtp[gain] = 1n
alter @gtn[gain] = 1n
alter @ghp[gain] = 1
alter @ghn[gain] = 1
alter lhp 1e9
alter lhn 1e9
op
if v(xdut.xp) > vsup - 0.2 or v(xdut.tail) > 0.6
  echo "error: the noise operating point is not the start of evaluation"
end
destroy

* An estimate, since ngspice has no periodic noise analysis: the input-referred density at
* the start of evaluation, weighted by sinc^2 of an integration over the measured time from
* the strobe to op at mid-supply. The input is the ramp-side bottom plate.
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
.endc
.end
