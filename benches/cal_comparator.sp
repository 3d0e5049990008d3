* cal_comparator: offset with both chopper states, decision time, kickback and quiescent current
.option num_threads=1 reltol=1e-4

* u is the differential input at the comparator's own terminals, so sense = -1
* with swap high. A ramp holds ustart until the first edge at 50 ns and
* reaches ustop at the edge nedge periods later, usq adds a square wave that
* changes in the middle of every low phase of the clock, and ustep a step at
* tstep.
.param cmr = 0.68 sense = 1 swp = 0 tsw = 1
.param ustart = 0 ustop = 0 nedge = 10 usq = 0 ustep = 0 tstep = 1
.param pd = 0 clkhi = 0 outstart = 0 rforce = 1t

Vdd vdd 0 {vdd}
Vclk clk 0 pulse({clkhi*vdd} {vdd} 50n 1n 1n 49n 100n)
Vswap swap 0 pwl(0 {swp*vdd} {tsw} {swp*vdd} {tsw+1n} {(1-swp)*vdd})
Vpd calpd 0 {pd*vdd}

* inputs on the two 4 pF capacitors, each held at DC through 1 Gohm
Vcm cm 0 {cmr*vdd}
Vra ra cm pwl(0 {sense*ustart/2} 50n {sense*ustart/2} {50n+nedge*100n} {sense*ustop/2})
Vrb rb cm pwl(0 {-sense*ustart/2} 50n {-sense*ustart/2} {50n+nedge*100n} {-sense*ustop/2})
Vqa qa ra pulse(0 {sense*usq/2} 125n 1n 1n 99n 200n)
Vqb qb rb pulse(0 {-sense*usq/2} 125n 1n 1n 99n 200n)
Vsa sa qa pwl(0 0 {tstep} 0 {tstep+1n} {sense*ustep/2})
Vsb sb qb pwl(0 0 {tstep} 0 {tstep+1n} {-sense*ustep/2})
Ca sa ina 4p
Cb sb inb 4p
Ra sa ina 1g
Rb sb inb 1g

x_cmp ina inb swap clk out calpd vdd 0 cal_comparator

* The set-reset latch has a metastable operating point that op can find
* whatever the nodeset, so out is tied low through rforce for the current
* figures. Out is low in that state, and the tie carries no current.
Rforce out 0 {rforce}

* the set-reset latch starts in the state of the first decision of a ramp
.ic v(out)={outstart*vdd}

.control
set num_threads=1
let period = 100e-9
let first = 50e-9

* Each ramp reports the threshold in u, halfway between the last decision
* before the flip and the edge that flipped out. Results are kept in shell
* variables because every tran and op starts a new plot.
set glitches = 0
foreach state 0 1
  if $state = 0
    alterparam sense = 1
    alterparam swp = 0
    set sense = 1
  else
    alterparam sense = -1
    alterparam swp = 1
    set sense = -1
  end

  * coarse ramp, 1 mV a step
  alterparam ustart = -50e-3
  alterparam ustop = 50e-3
  alterparam nedge = 100
  reset
  tran 0.1n 10.11u 0 0.5n
  let outn = v(out)/v(vdd)
  meas tran tflip when outn=0.5 rise=last
  let tedge = floor((tflip - first)/period)*period + first
  let tsample = tedge - 0.5e-9
  let u = $sense*(v(ina) - v(inb))
  meas tran ucoarse find u at=$&tsample
  let fine_lo = ucoarse - 2e-3
  let fine_hi = ucoarse + 1e-3
  set fine_lo = $&fine_lo
  set fine_hi = $&fine_hi

  * fine ramps up and down, 3 mV in 80 steps
  alterparam nedge = 80
  foreach dir 1 -1
    if $dir > 0
      alterparam ustart = $fine_lo
      alterparam ustop = $fine_hi
      alterparam outstart = 0
    else
      alterparam ustart = $fine_hi
      alterparam ustop = $fine_lo
      alterparam outstart = 1
    end
    reset
    tran 0.1n 8.11u 0 0.5n
    let outn = v(out)/v(vdd)
    if $dir > 0
      meas tran tflip when outn=0.5 rise=last
    else
      meas tran tflip when outn=0.5 fall=last
    end
    let tedge = floor((tflip - first)/period)*period + first
    let tnow = tedge - 0.5e-9
    let tprev = tedge - period - 0.5e-9
    let u = $sense*(v(ina) - v(inb))
    meas tran unow find u at=$&tnow
    meas tran uprev find u at=$&tprev
    let threshold = (unow + uprev)/2
    let high = outn gt 0.5
    let points = length(high)
    let late = time gt 100e-9
    let toggles = mean(late[1,points-1]*abs(high[1,points-1] - high[0,points-2]))*(points-1)
    let glitches = $glitches + floor(toggles + 0.5) - 1
    set glitches = $&glitches
    if $dir > 0
      set thr{$state}up = $&threshold
    else
      set thr{$state}down = $&threshold
    end
  end
end

let offset_mv = 1e3*(($thr0up) + ($thr0down))/2
let offset_swapped_mv = 1e3*(($thr1up) + ($thr1down))/2
let hyst_mv = 1e3*(($thr0up) - ($thr0down))
let hyst_swapped_mv = 1e3*(($thr1up) - ($thr1down))

* With swap low out flips where v(ina) - v(inb) = offset, and with swap high
* where it equals -offset_swapped. The calibration settles on the midpoint.
let cancelled_mv = (offset_mv - offset_swapped_mv)/2
set offset_mv = $&offset_mv
set offset_swapped_mv = $&offset_swapped_mv
set cancelled_mv = $&cancelled_mv
set hyst_mv = $&hyst_mv
set hyst_swapped_mv = $&hyst_swapped_mv

* decisions at 1 mV either side of the swap-low threshold
* The edges at 150 ns and 350 ns see +1 mV, those at 250 ns and 450 ns -1 mV.
let ubase = ($offset_mv)*1e-3 - 1e-3
set ubase = $&ubase
alterparam sense = 1
alterparam swp = 0
alterparam outstart = 0
alterparam ustart = $ubase
alterparam ustop = $ubase
alterparam nedge = 10
alterparam usq = 2e-3
reset
tran 0.05n 500n 0 0.2n
let outn = v(out)/v(vdd)
let clkn = v(clk)/v(vdd)
meas tran d_rise1 trig clkn val=0.5 rise=2 targ outn val=0.9 rise=1 td=150e-9
meas tran d_fall1 trig clkn val=0.5 rise=3 targ outn val=0.1 fall=1 td=250e-9
meas tran d_rise2 trig clkn val=0.5 rise=4 targ outn val=0.9 rise=1 td=350e-9
meas tran d_fall2 trig clkn val=0.5 rise=5 targ outn val=0.1 fall=1 td=450e-9
let delays = vector(4)
let delays[0] = d_rise1
let delays[1] = d_fall1
let delays[2] = d_rise2
let delays[3] = d_fall2
let decision_ns = 1e9*vecmax(delays)
set decision_ns = $&decision_ns

* Kickback is the charge the cell leaves on the capacitors, read as a change
* of v(ina) - v(inb) against the sources while they hold still, because a
* step of the sources reaches the inputs about 2 % short. Held is read at the
* end of the high phase of the clock, rest just before the next edge. The
* input is 1 mV over the threshold up to 325 ns and 1 mV under it after, so
* the edge at 350 ns turns out over, and the chopper crosses at 625 ns.
let uover = ($offset_mv)*1e-3 + 1e-3
set uover = $&uover
alterparam ustart = $uover
alterparam ustop = $uover
alterparam usq = 0
alterparam ustep = -2e-3
alterparam tstep = 325e-9
alterparam tsw = 625e-9
alterparam outstart = 1
reset
tran 0.05n 700n 0 0.2n
let err = v(ina) - v(inb) - v(sa) + v(sb)
let held = vector(5)
let rest = vector(3)
let k = 0
while k < 5
  let tbefore = 150e-9 + k*period - 1e-9
  let tend = tbefore + 49e-9
  meas tran ebefore find err at=$&tbefore
  meas tran eend find err at=$&tend
  let held[$&k] = abs(eend - ebefore)
  let k = k + 1
end
let k = 0
foreach tbefore 149e-9 349e-9 449e-9
  let tnext = $tbefore + period
  meas tran ebefore find err at=$tbefore
  meas tran enext find err at=$&tnext
  let rest[$&k] = abs(enext - ebefore)
  let k = k + 1
end
let kickback_mv = 1e3*vecmax(held)
let kickback_rest_mv = 1e3*vecmax(rest)
meas tran eswap0 find err at=620e-9
meas tran eswap1 find err at=645e-9
let swap_kick_mv = 1e3*abs(eswap1 - eswap0)
set kickback_mv = $&kickback_mv
set kickback_rest_mv = $&kickback_rest_mv
set swap_kick_mv = $&swap_kick_mv

* quiescent current, inputs at the common mode
alterparam tsw = 1
alterparam ustart = 0
alterparam ustop = 0
alterparam ustep = 0
alterparam tstep = 1
alterparam rforce = 1k
alterparam pd = 1
alterparam clkhi = 0
reset
op
let ipd = -i(vdd)
set ipd_low = $&ipd
alterparam clkhi = 1
reset
op
let ipd = -i(vdd)
set ipd_high = $&ipd
alterparam pd = 0
alterparam clkhi = 0
reset
op
let iq_idle_na = -1e9*i(vdd)
let both = vector(2)
let both[0] = $ipd_low
let both[1] = $ipd_high
let iq_pd_na = 1e9*vecmax(both)

echo "offset_mv = $offset_mv"
echo "offset_swapped_mv = $offset_swapped_mv"
echo "cancelled_mv = $cancelled_mv"
echo "hyst_mv = $hyst_mv"
echo "hyst_swapped_mv = $hyst_swapped_mv"
echo "glitches = $glitches"
echo "decision_ns = $decision_ns"
echo "kickback_mv = $kickback_mv"
echo "kickback_rest_mv = $kickback_rest_mv"
echo "swap_kick_mv = $swap_kick_mv"
echo "iq_pd_na = $&iq_pd_na"
echo "iq_idle_na = $&iq_idle_na"
.endc
.end
