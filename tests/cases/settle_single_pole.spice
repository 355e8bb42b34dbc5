* stand-in for cp_integrator with ideal parts, for the settle bench's own test: a single pole of time
* constant tau that charges towards the integrator's step while p2d is high, so the settling error is known in closed form
.subckt cp_integrator inp inn refp refn d outp outn vcm ibias rst p1 p1d p2 p2d vdd vss tau=65n cm=0
.model clocked sw vt={vdd/2} vh=0 ron=1 roff=1e12

* STATE
* The differential output is v(x). The 1 ohm of the switch adds 15 ppm to tau.
* k = 0.5 of the input less the DAC level, which is (refp - refn)/2 with d high and its negative with d low
btarget target vss v = 0.5*(v(inp,inn) + 0.5*v(refp,refn)*(1 - 2*u(v(d,vss) - v(vdd,vss)/2)))
scharge target charge p2d vss clocked
rcharge charge x {tau/1p}
cstate x vss 1p
sreset x vss rst vss clocked

* OUTPUTS
vcm_offset shifted vcm {cm}
eoutp outp shifted x vss 0.5
eoutn outn shifted x vss -0.5

* SUPPLY AND BIAS
isupply vdd vss 7u
rbias ibias vss 100k
.ends cp_integrator
