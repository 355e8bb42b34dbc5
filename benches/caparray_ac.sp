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
set others = ( n p )
let k = 0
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
  * each coupling is weighted by the step across it on the full-scale step over the terminal's own step, with
  * the charge it passes into a virtual ground in phase 2 counted too; doc/cell_limits.rst derives the table.
  * A coupling that returns charge counts 0, the terminal's own capacitor and the other middle terminal,
  * which is the same node in phase 2, are left out.
  let k = k + 1
  set kk = $&k
  set other = $others[$kk]
  alter @vs1top_{$side}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach port s1top_p s1bot_p s2top_p s2bot_p itop_p ibot_p s1top_n s1bot_n s2top_n s2bot_n itop_n ibot_n vss
    let c_{$port} = imag(i(v{$port}))/(2*pi*1e-9)
    let coupling = 100*c_{$port}/$cs1
    echo "s1top_{$side}_to_{$port}_pct = $&coupling"
  end
  let total = -c_s1top_{$side}
  let plain = 100*(total - c_s1bot_{$side} - c_s2top_{$side})/$cs1
  let weighted = c_vss + 2*c_ibot_{$side} + 4*c_s1bot_{$other} + 2*c_s1top_{$other} + 3*c_s2top_{$other}
  let weighted = weighted + 3*c_s2bot_{$other} + 3*c_itop_{$other}
  let weighted = 100*weighted/$cs1
  echo "s1top_{$side}_total_ff = $&total"
  echo "mids1_unweighted_pct = $&plain"
  echo "mids1_parasitic_pct = $&weighted"
  alter @vs1top_{$side}[acmag] = 0

  alter @vs2top_{$side}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach port s1top_p s1bot_p s2top_p s2bot_p itop_p ibot_p s1top_n s1bot_n s2top_n s2bot_n itop_n ibot_n vss
    let c_{$port} = imag(i(v{$port}))/(2*pi*1e-9)
    let coupling = 100*c_{$port}/$cs1
    echo "s2top_{$side}_to_{$port}_pct = $&coupling"
  end
  let total = -c_s2top_{$side}
  let plain = 100*(total - c_s2bot_{$side} - c_s1top_{$side})/$cs1
  let weighted = c_vss + 1.5*c_ibot_{$side} + 2.5*c_s1bot_{$other} + 1.5*c_s1top_{$other} + 2*c_s2top_{$other}
  let weighted = weighted + 3*c_s2bot_{$other} + 3*c_itop_{$other} + 0.5*c_ibot_{$other}
  let weighted = 100*weighted/$cs1
  echo "s2top_{$side}_total_ff = $&total"
  echo "mids2_unweighted_pct = $&plain"
  echo "mids2_parasitic_pct = $&weighted"
  alter @vs2top_{$side}[acmag] = 0

  * COUPLINGS OUTSIDE THE MIDDLE NODE
  * Only a coupling between a net that steps and is driven (s1bot, ibot) and a net on a virtual ground in phase
  * 2 (s2bot, itop) moves k; doc/cell_limits.rst derives each weight as the change of k per Cp/Cs1 of the
  * coupling and its mirror image. Ci's own plates are left out. Every such coupling has one end on s1bot or
  * ibot, so driving these two of each side reads each coupling once. The row takes the weights' magnitudes,
  * so that couplings of opposite sign never cancel; the signed sum is printed beside it.
  alter @vs1bot_{$side}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach port s2bot_{$side} itop_{$side} s2bot_{$other} itop_{$other}
    let r_{$port} = imag(i(v{$port}))/(2*pi*1e-9)
    let coupling = 100*r_{$port}/$cs1
    echo "s1bot_{$side}_to_{$port}_pct = $&coupling"
  end
  let bound = 1.5*(r_s2bot_{$side} + r_itop_{$side} + r_s2bot_{$other} + r_itop_{$other})
  let signed = 1.5*(r_s2bot_{$side} + r_itop_{$side} - r_s2bot_{$other} - r_itop_{$other})
  set bound = $&bound
  set signed = $&signed
  alter @vs1bot_{$side}[acmag] = 0
  alter @vibot_{$side}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach port s2bot_{$side} s2bot_{$other} itop_{$other}
    let r_{$port} = imag(i(v{$port}))/(2*pi*1e-9)
    let coupling = 100*r_{$port}/$cs1
    echo "ibot_{$side}_to_{$port}_pct = $&coupling"
  end
  let bound = $bound + 0.5*(r_s2bot_{$side} + r_s2bot_{$other} + r_itop_{$other})
  let signed = $signed + 0.5*(-r_s2bot_{$side} + r_s2bot_{$other} + r_itop_{$other})
  let bound = 100*bound/$cs1
  let signed = 100*signed/$cs1
  echo "outer_coupling_pct = $&bound"
  echo "outer_coupling_signed_pct = $&signed"
  alter @vibot_{$side}[acmag] = 0
end
.endc
.end
