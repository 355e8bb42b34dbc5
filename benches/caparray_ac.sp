* capacitances of the split-capacitor array, cp_caparray

* DUT, EVERY PORT ON A SENSING SOURCE
* the plates sit at the common mode, as in the integrator, and the substrate at ground
.param vcm={vdd/2}
xdut s1top_p s1bot_p s2top_p s2bot_p itop_p ibot_p s1top_n s1bot_n s2top_n s2bot_n itop_n ibot_n vss cp_caparray
vs1top_p s1top_p 0 dc {vcm} ac 0
vs1bot_p s1bot_p 0 dc {vcm} ac 0
vs2top_p s2top_p 0 dc {vcm} ac 0
vs2bot_p s2bot_p 0 dc {vcm} ac 0
vitop_p itop_p 0 dc {vcm} ac 0
vibot_p ibot_p 0 dc {vcm} ac 0
vs1top_n s1top_n 0 dc {vcm} ac 0
vs1bot_n s1bot_n 0 dc {vcm} ac 0
vs2top_n s2top_n 0 dc {vcm} ac 0
vs2bot_n s2bot_n 0 dc {vcm} ac 0
vitop_n itop_n 0 dc {vcm} ac 0
vibot_n ibot_n 0 dc {vcm} ac 0
vvss vss 0 dc 0 ac 0

.control
set num_threads=1
* one port driven at a time, the current into every other port gives its capacitance to the driven one, in fF
* a vector lives only in the plot that made it, so the capacitors are carried across analyses in variables
foreach side p n

  * CAPACITORS
  alter @vitop_{$side}[acmag] = 1
  ac lin 1 1meg 1meg
  let ci = imag(i(vibot_{$side}))/(2*pi*1e-9)
  set ci = $&ci
  alter @vitop_{$side}[acmag] = 0
  alter @vs2top_{$side}[acmag] = 1
  ac lin 1 1meg 1meg
  let cs2 = imag(i(vs2bot_{$side}))/(2*pi*1e-9)
  set cs2 = $&cs2
  alter @vs2top_{$side}[acmag] = 0
  alter @vs1top_{$side}[acmag] = 1
  ac lin 1 1meg 1meg
  let cs1 = imag(i(vs1bot_{$side}))/(2*pi*1e-9)
  set cs1 = $&cs1
  let ratio = $ci/($cs1 + $cs2)
  let mismatch = 200*abs($cs1 - $cs2)/($cs1 + $cs2)
  echo "cs1_ff = $cs1"
  echo "cs2_ff = $cs2"
  echo "ci_ff = $ci"
  echo "ratio = $&ratio"
  echo "split_mismatch_pct = $&mismatch"

  * MIDDLE-NODE TERMINALS
  * the other middle terminal is joined to this one in phase 2 and is left out of the parasitic
  foreach middle s1 s2
    alter @vs1top_{$side}[acmag] = 0
    alter @v{$middle}top_{$side}[acmag] = 1
    ac lin 1 1meg 1meg
    let total = -imag(i(v{$middle}top_{$side}))/(2*pi*1e-9)
    * the driven port reads minus its total, so this sum is minus what goes to every other net
    let joined = imag(i(vs1top_{$side})) + imag(i(vs2top_{$side})) + imag(i(v{$middle}bot_{$side}))
    let parasitic = -100*joined/(2*pi*1e-9)/$cs1
    echo "{$middle}top_{$side}_total_ff = $&total"
    echo "mid{$middle}_parasitic_pct = $&parasitic"
    foreach port s1top_p s1bot_p s2top_p s2bot_p itop_p ibot_p s1top_n s1bot_n s2top_n s2bot_n itop_n ibot_n vss
      let coupling = 100*imag(i(v{$port}))/(2*pi*1e-9)/$cs1
      echo "{$middle}top_{$side}_to_{$port}_pct = $&coupling"
    end
    alter @v{$middle}top_{$side}[acmag] = 0
  end
end
.endc
.end
