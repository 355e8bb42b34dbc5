* stand-in for cp_integrator with ideal parts, for the cm bench's own test: an ideal differential integrator of
* coefficient k and an ideal switched-capacitor common mode, whose held and refresh capacitors set the ratio
.subckt cp_integrator inp inn refp refn d outp outn vcm ibias rst p1 p1d p2 p2d vdd vss k=0.5 cm=7m gate=-0.4m
+ held=2p refresh=1p
.model clocked sw vt={vdd/2} vh=0 ron=1 roff=1e15

* DIFFERENTIAL STATE
* x is outp - outn. Phase 1 holds a copy of it on h, and in phase 2 x settles through 5 ns to h plus k times the input
* less the reference that d selects, (refp - refn)/2 = vfs with d high.
cx x vss 1p
ebuffer xb vss x vss 1
shold xb h p1 vss clocked
ch h vss 1p
btarget target vss v=v(h) + {k}*((v(inp) - v(inn)) - tanh(50*(v(d) - v(vdd)/2))*(v(refp) - v(refn))/2)
scharge target charge p2d vss clocked
rcharge charge x 5k
sreset_x x vss rst vss clocked

* COMMON MODE
* c is the output common mode. The refresh capacitor takes vcm + cm in phase 1 and shares its charge with the
* held one in phase 2, so each period c moves by held/(held + refresh) of its distance from vcm + cm.
chold c vss {held}
vaim aim vcm {cm}
srefresh_in aim r p1 vss clocked
crefresh r vss {refresh}
srefresh_out r c p2 vss clocked
sreset_c c vcm rst vss clocked

* OUTPUTS
boutp outp vss v=v(c) + v(x)/2
boutn outn vss v=v(c) - v(x)/2

* CMFB NODES
vcmref cmref vss 0.9
vcmfb cmfb cmref {gate}

* SUPPLY AND BIAS
isupply vdd vss 7u
rbias ibias vss 100k
.ends cp_integrator
