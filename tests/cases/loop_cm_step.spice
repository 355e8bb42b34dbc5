* common-mode charge step into both virtual grounds of the loop bench
.param charge=2f width=1n start=20n

* CHARGE STEP
iq_p 0 itop_p pulse(0 {charge/width} {start} 0.1n 0.1n {width - 0.1n} 1)
iq_n 0 itop_n pulse(0 {charge/width} {start} 0.1n 0.1n {width - 0.1n} 1)

.control
set num_threads=1
* The bench's 1e12 H inductors stop the transient at its first step ("timestep too small"). The operating
* point is the same with 1 kH, which passes under 1e-18 C over the run against the step's 2 fC.
alter lservo_p 1e3
alter lservo_n 1e3
alter lhold 1e3
tran 0.05n 600n
let outcm = (v(ibot_p) + v(ibot_n))/2
meas tran settled find outcm at=590n
let deviation = outcm - settled
meas tran peak max deviation
* read the decay from 30 % of the peak, past the fast part that the second pole leaves in the first few ns
let upper = 0.3*peak
let lower = upper/exp(1)
meas tran t_upper when deviation=upper fall=1
meas tran t_lower when deviation=lower fall=1
meas tran dip min deviation from=t_upper to=590n
let tau_ns = 1e9*(t_lower - t_upper)
let peak_mv = 1e3*peak
let undershoot_pct = -100*dip/peak
echo "cm_step_peak_mv = $&peak_mv"
echo "cm_step_tau_ns = $&tau_ns"
echo "cm_step_undershoot_pct = $&undershoot_pct"
.endc
.end
