* open-loop differential gain and output swing of cp_ota, with a bench-only common-mode loop and DC servo
.param vcm={vdd/2} cload=100f vfs=0.8
* largest excursion of one output that the benches drive, k vfs with k = 0.5
.param excursion={0.5*vfs}
* limit of the ota_gain row
.param gain_min_db=60
* design margin taken off the common-mode window
.param margin=0.2
.csparam span_high={vdd - vcm} span_low={vcm} excursion={excursion} gain_min_db={gain_min_db} margin={margin}

* SUPPLIES
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
* 1 uA sunk into the block at ibias
iibias vdd ibias 1u

* OTA AND LOAD
xota gp gn outp outn cmfb cmref vcm ibias vdd 0 cp_ota
clp outp 0 {cload}
cln outn 0 {cload}

* DC SERVO
* Each input returns through 1 Tohm to vcm minus or plus half the differential output, so the operating point
* is the OTA in unity differential feedback with its inputs at vcm wherever the output common mode is, and
* nothing loads the outputs. The 1 F capacitors pass the AC drive: the servo's corner is 1.6e-13 Hz, so the
* loop is open at every frequency of the sweep.
eservo_p servo_p vcm outn outp 0.5
eservo_n servo_n vcm outp outn 0.5
rservo_p servo_p gp 1e12
rservo_n servo_n gn 1e12
cdrive_p gp drive_p 1
cdrive_n gn drive_n 1
vdrive_p drive_p vcm dc 0 ac 0.5
vdrive_n drive_n vcm dc 0 ac 0.5 180

* COMMON-MODE LOOP
* ideal, in the bench only: it moves the sinks' gate from cmref until the output common mode is at target,
* which the swing search moves away from vcm
vtarget target vcm dc 0
ecm cmfb 0 vol='v(cmref) + 1000*((v(outp) + v(outn))/2 - v(target))'

.control
set num_threads=1
* vectors made before the first analysis live in the constant plot, so they outlast every later plot
let steps = 40
let halvings = 8
let gain_now = 0
let level = 0
let shift = 0
let pass = 0
let fail = -1
let index = 0
let headroom_high = 0
let headroom_low = 0
let gain_high = 0
let gain_low = 0
let miss = 0

* BALANCED POINT
op
* after the sweep the operating point's plot is no longer current, so its values are kept as strings
let vocm = 1e3*((v(outp) + v(outn))/2 - v(vcm))
let supply = -1e6*i(vvdd)
let balance = 1e3*(v(cmfb) - v(cmref))
set vocm = "$&vocm" supply = "$&supply" balance = "$&balance"
ac dec 20 0.1 1g
let gain = db((v(outp) - v(outn))/(v(gp) - v(gn)))
* the gain at 1 Hz, far below the first pole; a failed measure leaves its vector undefined, which is an error
meas ac low find gain at=1
meas ac unity when gain=0
let ugf_mhz = unity/1e6
echo "gain_db = $&low"
echo "ugf_mhz = $&ugf_mhz"
* the bench's common-mode loop leaves this offset; the supply current includes the 1 uA of ibias
echo "output_cm_mv = $vocm"
echo "supply_ua = $supply"
* cmfb less cmref, the replica's offset, which the switched-capacitor CMFB passes to the output common mode
echo "balance_mv = $balance"
destroy all

* SWING
if excursion > 0
else
  echo "error: ota: the excursion, $&excursion V, must be above 0"
  quit 1
end
* Each one-point ac runs its own operating point with both outputs at vcm + shift. A gain that ngspice cannot
* read compares false, so it counts as under the limit.
ac lin 1 1 1
let gain_now = db((v(outp) - v(outn))/(v(gp) - v(gn)))
destroy all
if gain_now >= gain_min_db
else
  echo "error: ota: the gain at vcm, $&gain_now dB, is under the limit of $&gain_min_db dB"
  quit 1
end

foreach sense 1 -1
  if $sense > 0
    let span = span_high
    set side = above
  else
    let span = span_low
    set side = below
  end

  * both outputs at the excursion, where the common-mode loop must hold them
  let shift = $sense*excursion
  alter vtarget dc = $&shift
  op
  let miss = 1e3*((v(outp) + v(outn))/2 - v(target))
  destroy all
  if abs(miss) < 1
  else
    echo "error: ota: the common-mode loop leaves the outputs $&miss mV from their level $side vcm"
    quit 1
  end
  ac lin 1 1 1
  let gain_now = db((v(outp) - v(outn))/(v(gp) - v(gn)))
  destroy all
  if $sense > 0
    let gain_high = gain_now
  else
    let gain_low = gain_now
  end

  * coarse steps out from vcm to the supply, stopping at the first level under the limit
  let pass = 0
  let fail = -1
  let index = 1
  repeat $&steps
    if fail < 0
      let level = index*span/steps
      let shift = $sense*level
      alter vtarget dc = $&shift
      ac lin 1 1 1
      let gain_now = db((v(outp) - v(outn))/(v(gp) - v(gn)))
      destroy all
      if gain_now >= gain_min_db
        let pass = level
      else
        let fail = level
      end
      let index = index + 1
    end
  end
  if fail < 0
    echo "error: ota: the gain stays above $&gain_min_db dB out to the supply $side vcm"
    quit 1
  end

  * bisection between the last level that holds and the first that does not
  repeat $&halvings
    let level = (pass + fail)/2
    let shift = $sense*level
    alter vtarget dc = $&shift
    ac lin 1 1 1
    let gain_now = db((v(outp) - v(outn))/(v(gp) - v(gn)))
    destroy all
    if gain_now >= gain_min_db
      let pass = level
    else
      let fail = level
    end
  end

  if $sense > 0
    let headroom_high = 1e3*(pass + fail)/2
  else
    let headroom_low = 1e3*(pass + fail)/2
  end
end

let window_high = (1 - margin)*(headroom_high - 1e3*excursion)
let window_low = (1 - margin)*(headroom_low - 1e3*excursion)
echo "gain_high_db = $&gain_high"
echo "gain_low_db = $&gain_low"
echo "headroom_high_mv = $&headroom_high"
echo "headroom_low_mv = $&headroom_low"
if window_high > 0
else
  echo "error: ota: the common-mode window above vcm, $&window_high mV, is not above 0"
  quit 1
end
if window_low > 0
else
  echo "error: ota: the common-mode window below vcm, $&window_low mV, is not above 0"
  quit 1
end
echo "window_high_mv = $&window_high"
echo "window_low_mv = $&window_low"
.endc
.end
