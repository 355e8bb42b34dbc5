* output common mode of cp_integrator in steady operation: a first-order loop from reset, then a step of vcm
.param vfs=0.8 vcm={vdd/2} cload=100f period={1/1.024meg} half={period/2}
* differential input, near vcm, and not a simple fraction of vfs, so that the state never returns exactly to
* zero and the bit pattern is not a plain alternation
.param vin={0.13*vfs}
* rst through two periods and 200 ns into the third; the loop converges, then vcm steps
.param release={2*period+200n} settled=16 after=6 dvcm=20m
.param step_at={2*period + settled*period + 1n}
.csparam period={period} half={half} release={release} settled={settled} after={after} step_at={step_at} dvcm={dvcm}

* SUPPLIES AND LEVELS
* Inputs and references follow vcm, so its step moves the whole common mode of the bench.
vvdd vdd 0 {vdd}
vvcm vcm 0 pwl(0 {vcm} {step_at} {vcm} {step_at+1n} {vcm+dvcm})
binp inp 0 v=v(vcm) + {vin/2}
binn inn 0 v=v(vcm) - {vin/2}
brefp refp 0 v=v(vcm) + {vfs}
brefn refn 0 v=v(vcm) - {vfs}
iibias vdd ibias 1u

* CLOCKS
* The edges of the settle bench, repeated every period. p1 and p1d start high, so the operating point has
* every phase-1 switch closed.
vp1 p1 0 pulse({vdd} 0 {half-5n} 1n 1n {half+9n} {period})
vp1d p1d 0 pulse({vdd} 0 {half-3n} 1n 1n {half+9n} {period})
vp2 p2 0 pulse(0 {vdd} {half+5n} 1n 1n {half-11n} {period})
vp2d p2d 0 pulse(0 {vdd} {half+7n} 1n 1n {half-11n} {period})
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)

* COMPARATOR
* Bench only. The sign of outp - outn is taken 2 ns before p2 falls and handed to d 20 ns into the next
* period, after p2d has fallen, so d holds through every phase 2. d high takes refp on the p side and so
* subtracts a positive output. The first decision is taken at the end of the first period after the release,
* and until then the 1 Tohm resistors hold d low; they droop the held levels by 3e-5 over the run.
.model strobe sw vt=0.5 vh=0.1 ron=100 roff=1e15
bsign sign 0 v={vdd}*(0.5 + 0.5*tanh(1e5*(v(outp) - v(outn))))
vsample sample 0 pulse(0 1 {3*period-8n} 0.1n 0.1n 2n {period})
vhand hand 0 pulse(0 1 {3*period+20n} 0.1n 0.1n 2n {period})
smaster sign master sample 0 strobe
cmaster master 0 1p
rmaster master 0 1e12
emaster master_out 0 master 0 1
sslave master_out slave hand 0 strobe
cslave slave 0 1p
rslave slave 0 1e12
ed d 0 slave 0 1

* INTEGRATOR AND LOAD
xdut inp inn refp refn d outp outn vcm ibias rst p1 p1d p2 p2d vdd 0 cp_integrator
clp outp 0 {cload}
cln outn 0 {cload}

.option gmin=1e-15

.control
set num_threads=1
let last = release + (settled + after)*period + half
set last = "$&last"
tran 1n $last

* EACH PERIOD
* The common mode less vcm 1 ns before p1 and before p2 fall, and cmfb less cmref at the end of phase 2,
* for every period from the release of rst.
let cm = 1e3*((v(outp) + v(outn))/2 - v(vcm))
let gate = 1e3*(v(xdut.cmfb) - v(xdut.cmref))
let count = settled + after
let n = 0
while n < count
  let start = 2*period + n*period
  let end1 = start + half - 6n
  let end2 = start + period - 6n
  set end1 = "$&end1" end2 = "$&end2"
  meas tran p1_cm find cm at=$end1
  meas tran p2_cm find cm at=$end2
  meas tran p2_gate find gate at=$end2
  echo "p1_cm_mv = $&p1_cm"
  echo "p2_cm_mv = $&p2_cm"
  echo "cmfb_mv = $&p2_gate"
  let n = n + 1
end

* EXTREMES
* each output less vcm over the run from the release of rst
let outp_mv = 1e3*(v(outp) - v(vcm))
let outn_mv = 1e3*(v(outn) - v(vcm))
meas tran p_high max outp_mv from=$&release to=$last
meas tran p_low min outp_mv from=$&release to=$last
meas tran n_high max outn_mv from=$&release to=$last
meas tran n_low min outn_mv from=$&release to=$last
echo "outp_high_mv = $&p_high"
echo "outp_low_mv = $&p_low"
echo "outn_high_mv = $&n_high"
echo "outn_low_mv = $&n_low"
let step_mv = 1e3*dvcm
echo "vcm_step_mv = $&step_mv"
echo "step_period = $&settled"
.endc
.end
