* coef
* coefficient of cp_integrator on the full-scale step, and of its input and DAC paths apart
.param vfs=0.8 vcm={vdd/2} cload=100f period={1/1.024meg} half={period/2}
* one reset period, then the measured one
.param measured={period} release={measured+200n}
* gin scales the input and gref the references about vcm; each run sets both
.param gin=1 gref=1
* The common-mode window comes from the ota bench of the same corner, so it has no default here.
.csparam vfs={vfs} period={period} half={half} measured={measured} vdd={vdd} vcm={vcm}
.csparam window_high_mv={window_high_mv} window_low_mv={window_low_mv}

* SUPPLIES AND LEVELS
* d low: the input at +vfs against the opposite reference, refn on the p side
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vinp inp 0 {vcm + gin*vfs/2}
vinn inn 0 {vcm - gin*vfs/2}
vrefp refp 0 {vcm + gref*vfs}
vrefn refn 0 {vcm - gref*vfs}
vd d 0 0
iibias vdd ibias 1u

* CLOCKS
* The clocks of the settle bench, with one reset period in place of two, up to the end of the measured phase 2:
* each period starts in the gap before phase 1, p1d rises 2 ns after p1 and falls 2 ns after it, p2 rises 5 ns
* after half and p2d 2 ns later. The first period starts in phase 1, so that the operating point has every
* phase-1 switch closed.
vp1 p1 0 pwl(0 {vdd} {half-5n} {vdd} {half-4n} 0
+ {measured+5n} 0 {measured+6n} {vdd} {measured+half-5n} {vdd} {measured+half-4n} 0)
vp1d p1d 0 pwl(0 {vdd} {half-3n} {vdd} {half-2n} 0
+ {measured+7n} 0 {measured+8n} {vdd} {measured+half-3n} {vdd} {measured+half-2n} 0)
vp2 p2 0 pwl(0 0 {half+5n} 0 {half+6n} {vdd} {period-5n} {vdd} {period-4n} 0
+ {measured+half+5n} 0 {measured+half+6n} {vdd} {measured+period-5n} {vdd} {measured+period-4n} 0)
vp2d p2d 0 pwl(0 0 {half+7n} 0 {half+8n} {vdd} {period-3n} {vdd} {period-2n} 0
+ {measured+half+7n} 0 {measured+half+8n} {vdd} {measured+period-3n} {vdd} {measured+period-2n} 0)

* RESET
* Asserted from the operating point through the first period and released 200 ns into the measured phase 1
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)

* INTEGRATOR AND LOAD
xdut inp inn refp refn d outp outn vcm ibias rst p1 p1d p2 p2d vdd 0 cp_integrator
clp outp 0 {cload}
cln outn 0 {cload}

* as in the settle bench: the default gmin leaks pA into the open middle nodes, and the default reltol does
* not resolve the microvolts of the step's error
.option gmin=1e-15 reltol=1e-5

.control
set num_threads=1

* WINDOW LIMITS
* positive, and short of the rails
let high_ceiling = 1e3*(vdd - vcm)
let low_ceiling = 1e3*vcm
if window_high_mv <= 0 | window_high_mv >= high_ceiling
  echo "error: coef: window_high_mv = $&window_high_mv is not between 0 and $&high_ceiling mV"
  quit 1
end
if window_low_mv <= 0 | window_low_mv >= low_ceiling
  echo "error: coef: window_low_mv = $&window_low_mv is not between 0 and $&low_ceiling mV"
  quit 1
end

* TIMES
* kept as strings, since each run starts a new plot
* from the gap before the measured p2 rises to the last instant before it falls, as in the settle bench
let start = measured + half + 4n
let end = measured + period - 5n
let stop = end + 1n
set start = "$&start" end = "$&end" stop = "$&stop"
set window_high = "$&window_high_mv" window_low = "$&window_low_mv" full = "$&vfs"

* RUNS
* the full-scale step, the input alone with both references at vcm, and the references alone with the input
* at vcm; k divides the differential step by 2 vfs, k_in by the differential input vfs, and k_dac by vfs, the
* DAC level that the stack passes at half weight, so that each reads 0.5 at k = Cs/(2 Ci) = 0.5
foreach run 1 2 3
  if $run = 1
    set name = "k"
  end
  if $run = 2
    set name = "k_in"
    alterparam gin = 1
    alterparam gref = 0
    reset
  end
  if $run = 3
    set name = "k_dac"
    alterparam gin = 0
    alterparam gref = 1
    reset
  end
  * A step of at most 2 ns, against the settle bench's 0.5 ns, keeps the Monte Carlo short; the clocks' edges
  * still set breakpoints. At tt it moves k by under 1e-6 and offset_mv by under 0.01 mV.
  tran 2n $stop

  * FIRST MEASURED EDGE
  * a common mode outside the window means that the outputs leave the gain range
  meas tran p_start find v(outp) at=$start
  meas tran n_start find v(outn) at=$start
  meas tran vcm_start find v(vcm) at=$start
  let cm_mv = 1e3*((p_start + n_start)/2 - vcm_start)
  if cm_mv > $window_high | cm_mv < -$window_low
    echo "error: coef: the output common mode is $&cm_mv mV from vcm at the first measured edge of the $name run, outside the window of +$window_high/-$window_low mV"
    quit 1
  end

  * END OF PHASE 2
  meas tran p_end find v(outp) at=$end
  meas tran n_end find v(outn) at=$end
  let step = p_end - n_end - (p_start - n_start)
  if $run = 1
    let value = step/(2*$full)
    set fs_step = "$&step"
  end
  if $run = 2
    let value = step/$full
    set input_step = "$&step"
  end
  if $run = 3
    let value = step/$full
    set dac_step = "$&step"
  end
  echo "$name = $&value"
end

* OFFSET
* Each run's step holds the same step that the integrator takes with neither input nor reference, from charge
* injection and the OTA's offset, so the paths' steps less the full-scale step leave it. k carries half of it
* over 2 vfs, and k_in and k_dac all of it over vfs.
let offset_mv = 1e3*($input_step + $dac_step - $fs_step)
echo "offset_mv = $&offset_mv"
.endc
.end
