* settling of the full-scale step of cp_integrator in both DAC senses, and its supply current
.param vfs=0.8 vcm={vdd/2} cload=100f period={1/1.024meg} half={period/2}
* two reset periods, then the measured one; extra lengthens its phase 2 in the settled run
.param measured={2*period} release={measured+200n} extra=0
* dhigh=0 steps the input at +vfs with d low, dhigh=1 the input at -vfs with d high
.param dhigh=0
* The common-mode window comes from the ota bench of the same corner, so it has no default here.
.csparam vfs={vfs} period={period} half={half} measured={measured} release={release} vdd={vdd} vcm={vcm}
.csparam window_high_mv={window_high_mv} window_low_mv={window_low_mv}

* SUPPLIES AND LEVELS
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vinp inp 0 {vcm + (0.5 - dhigh)*vfs}
vinn inn 0 {vcm - (0.5 - dhigh)*vfs}
vrefp refp 0 {vcm + vfs}
vrefn refn 0 {vcm - vfs}
* either input against the opposite reference
vd d 0 {dhigh*vdd}
iibias vdd ibias 1u

* CLOCKS
* Each period starts in the gap before phase 1: p1 rises at 5 ns, p1d 2 ns later, both fall before half, p2
* rises 5 ns after half and p2d 2 ns later, and both fall before the period ends. The window from the rising
* edge of p2d to the falling edge of p2 is half - 12 ns, 476.3 ns. The first period starts in phase 1 instead,
* so that the operating point has every phase-1 switch closed.
vp1 p1 0 pwl(0 {vdd} {half-5n} {vdd} {half-4n} 0
+ {period+5n} 0 {period+6n} {vdd} {period+half-5n} {vdd} {period+half-4n} 0
+ {measured+5n} 0 {measured+6n} {vdd} {measured+half-5n} {vdd} {measured+half-4n} 0
+ {measured+period+5n+extra} 0 {measured+period+6n+extra} {vdd})
vp1d p1d 0 pwl(0 {vdd} {half-3n} {vdd} {half-2n} 0
+ {period+7n} 0 {period+8n} {vdd} {period+half-3n} {vdd} {period+half-2n} 0
+ {measured+7n} 0 {measured+8n} {vdd} {measured+half-3n} {vdd} {measured+half-2n} 0
+ {measured+period+7n+extra} 0 {measured+period+8n+extra} {vdd})
vp2 p2 0 pwl(0 0 {half+5n} 0 {half+6n} {vdd} {period-5n} {vdd} {period-4n} 0
+ {period+half+5n} 0 {period+half+6n} {vdd} {2*period-5n} {vdd} {2*period-4n} 0
+ {measured+half+5n} 0 {measured+half+6n} {vdd} {measured+period-5n+extra} {vdd} {measured+period-4n+extra} 0)
vp2d p2d 0 pwl(0 0 {half+7n} 0 {half+8n} {vdd} {period-3n} {vdd} {period-2n} 0
+ {period+half+7n} 0 {period+half+8n} {vdd} {2*period-3n} {vdd} {2*period-2n} 0
+ {measured+half+7n} 0 {measured+half+8n} {vdd} {measured+period-3n+extra} {vdd} {measured+period-2n+extra} 0)

* RESET
* Asserted from the operating point through two periods and released 200 ns into the measured phase 1, when
* the reset has long taken up what the switches of the last reset phase 2 injected into the CMFB.
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)

* INTEGRATOR AND LOAD
xdut inp inn refp refn d outp outn vcm ibias rst p1 p1d p2 p2d vdd 0 cp_integrator
clp outp 0 {cload}
cln outn 0 {cload}

* The simulator's default gmin of 1e-12 S on every junction of the open switches leaks pA into the middle
* nodes, and the 10 us run drooped by 9 uV/us on it, more than the window's own error at every corner. The
* error itself is a few microvolts, below what the default reltol of 1e-3 resolves.
.option gmin=1e-15 reltol=1e-5

.control
set num_threads=1

* WINDOW LIMITS
* positive, and short of the rails
let high_ceiling = 1e3*(vdd - vcm)
let low_ceiling = 1e3*vcm
if window_high_mv <= 0 | window_high_mv >= high_ceiling
  echo "error: settle: window_high_mv = $&window_high_mv is not between 0 and $&high_ceiling mV"
  quit 1
end
if window_low_mv <= 0 | window_low_mv >= low_ceiling
  echo "error: settle: window_low_mv = $&window_low_mv is not between 0 and $&low_ceiling mV"
  quit 1
end

* TIMES
let start = measured + half + 4n
let end = measured + period - 5n
let stop = release + period + 1n
let to = release + period
let extra = 10u - (half - 10n)
let long_end = end + extra
let long_stop = long_end + 2n
let least = vfs/2
let threshold = vdd/2
set start = "$&start" end = "$&end" stop = "$&stop" to = "$&to" extra = "$&extra"
set long_end = "$&long_end" long_stop = "$&long_stop" least = "$&least" threshold = "$&threshold"
set window_high = "$&window_high_mv" window_low = "$&window_low_mv" full = "$&vfs" release = "$&release"

foreach dhigh 0 1
  if $dhigh = 1
    set full = "-$full"
    alterparam dhigh = 1
    alterparam extra = 0
    reset
  end

  * Both runs of a step take the same time step, because the error is a difference of two runs: with the
  * default gmin and reltol, 0.1 ns in one run and 0.5 ns in the other read four times what equal steps read.
  tran 0.5n $stop

  * FIRST MEASURED EDGE
  * 1 ns before p2 rises; a common mode outside the window means that the outputs leave the gain range
  meas tran p_start find v(outp) at=$start
  meas tran n_start find v(outn) at=$start
  meas tran vcm_start find v(vcm) at=$start
  let cm_mv = 1e3*((p_start + n_start)/2 - vcm_start)
  if cm_mv > $window_high | cm_mv < -$window_low
    echo "error: settle: the output common mode is $&cm_mv mV from vcm at the first measured edge, outside the window of +$window_high/-$window_low mV"
    quit 1
  end
  let step_start = p_start - n_start

  * SUPPLY CURRENT
  * over one period from the release of rst
  meas tran idd avg i(vvdd) from=$release to=$to
  let idd_ua = -1e6*idd

  * END OF THE WINDOW
  meas tran p_end find v(outp) at=$end
  meas tran n_end find v(outn) at=$end
  let step = p_end - n_end - step_start
  * The next run starts a new plot, so what it needs of this one is kept as strings. A string holds six
  * digits, so the step is kept as its distance from the full-scale step, which leaves nanovolts.
  let short = step - ($full)
  set short = "$&short" step_start = "$&step_start" cm_mv = "$&cm_mv" idd_ua = "$&idd_ua"

  * SETTLED VALUE
  * the same step with a 10 us phase 2
  alterparam extra = $extra
  reset
  tran 0.5n $long_stop
  meas tran p_long find v(outp) at=$long_end
  meas tran n_long find v(outn) at=$long_end
  let settled = p_long - n_long - $step_start
  * a full-scale step is 2 k vfs, vfs at k = 0.5; under half of it the integrator has not integrated at all
  if abs(settled) < $least
    echo "error: settle: the settled step is $&settled V, less than half of a full-scale step"
    quit 1
  end
  let error_pct = 100*abs($short - (settled - ($full)))/abs(settled)
  * k of the step from its settled value, positive when the DAC subtracts in the right sense
  let step_k = settled/(2*($full))

  * TIME TO 0.1 %
  * This run is the window run up to the window's end, and goes on settling to the settled value.
  meas tran p_edge find v(outp) at=$start
  meas tran n_edge find v(outn) at=$start
  let error_v = abs(v(outp) - v(outn) - (p_edge - n_edge) - settled)
  let band = 1e-3*abs(settled)
  * The error is read up to the settled sample only, because the falling edge of p2 kicks the outputs after it.
  meas tran p2d_rises when v(p2d)=$threshold rise=1 from=$start
  meas tran under when error_v=band fall=last from=$start to=$long_end
  let settle_ns = 1e9*(under - p2d_rises)

  echo "error_pct = $&error_pct"
  echo "settle_ns = $&settle_ns"
  echo "idd_ua = $idd_ua"
  echo "step_v = $&settled"
  echo "step_k = $&step_k"
  echo "output_cm_mv = $cm_mv"
end
.endc
.end
