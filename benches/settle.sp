* settling error of a full-scale step of cp_integrator, and its supply current over the measured period
.param vfs=0.8 vcm={vdd/2} cload=100f period={1/1.024meg} half={period/2}
* two reset periods, then the measured one; extra lengthens its phase 2 in the second run
.param measured={2*period} release={measured+200n} extra=0
.csparam vfs={vfs} period={period} half={half} measured={measured} release={release}

* SUPPLIES AND LEVELS
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vinp inp 0 {vcm + vfs/2}
vinn inn 0 {vcm - vfs/2}
vrefp refp 0 {vcm + vfs}
vrefn refn 0 {vcm - vfs}
* d low: the input at +vfs against the opposite reference
vd d 0 0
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
let start = measured + half + 4n
let end = measured + period - 5n
let stop = release + period + 1n
set start = "$&start" end = "$&end" stop = "$&stop"
* Both runs take the same step, because the error is a difference of two runs: with the default gmin and
* reltol, 0.1 ns in one run and 0.5 ns in the other read four times what equal steps read.
tran 0.5n $stop

* FIRST MEASURED EDGE
* 1 ns before p2 rises; a common mode more than 5 mV from vcm means that the CMFB has not settled
meas tran p_start find v(outp) at=$start
meas tran n_start find v(outn) at=$start
meas tran vcm_start find v(vcm) at=$start
let cm_mv = 1e3*((p_start + n_start)/2 - vcm_start)
if abs(cm_mv) > 5
  echo "error: settle: the output common mode is $&cm_mv mV from vcm at the first measured edge, more than 5 mV"
  quit 1
end
let step_start = p_start - n_start

* SUPPLY CURRENT
* over one period from the release of rst
let to = release + period
meas tran idd avg i(vvdd) from=$&release to=$&to
let idd_ua = -1e6*idd

* END OF THE WINDOW
meas tran p_end find v(outp) at=$end
meas tran n_end find v(outn) at=$end
let step = p_end - n_end - step_start
* The next run starts a new plot, so what it needs of this one is kept as strings. A string holds six
* digits, so the step is kept as its distance from vfs, which leaves nanovolts.
let short = step - vfs
set short = "$&short" step_start = "$&step_start" cm_mv = "$&cm_mv" idd_ua = "$&idd_ua"

* SETTLED VALUE
* the same step with a 10 us phase 2
let extra = 10u - (half - 10n)
let long_end = measured + period - 5n + extra
let long_stop = long_end + 2n
let least = vfs/2
set extra = "$&extra" long_end = "$&long_end" long_stop = "$&long_stop" least = "$&least" full = "$&vfs"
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
let error_pct = 100*abs($short - (settled - $full))/abs(settled)

echo "error_pct = $&error_pct"
echo "idd_ua = $idd_ua"
echo "step_v = $&settled"
echo "output_cm_mv = $cm_mv"
.endc
.end
