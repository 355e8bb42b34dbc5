* stand-in for cp_ota whose output resistance falls with the output common mode x = v(cm) - v(vcm), for the ota
* bench's swing search: rout = r0/(1 + (x/above)^2) over vcm and r0/(1 + (x/below)^2) under it, so with
* gm r0 = 2000 the differential gain gm rout is 60 dB exactly at x = +above and x = -below
.subckt cp_ota inp inn outp outn cmfb cmref vcm ibias vdd vss gm=20u r0=100meg above=0.7 below=0.9 balance=1.2
+ offset=2m input_shift=0.5
rbias ibias vss 100k

* COMMON MODE
* The output common mode falls by 100 V/V as cmfb rises above balance, like the sinks of the real cell, and
* cmref sits offset above the balance, like a replica's error.
ecm cm vss vol='v(vcm) - 100*(v(cmfb) - balance)'
vcmref cmref vss {balance + offset}

* OUTPUTS
* gm halves when the input common mode moves input_shift away from vcm, so a bench that lets the inputs
* follow the outputs reads a narrower swing
bgp cm outp i='gm/2*v(inp, inn)/(1 + pow(((v(inp) + v(inn))/2 - v(vcm))/input_shift, 2))'
bp outp cm i='v(outp, cm)*(1 + pow(max(v(cm, vcm), 0)/above, 2) + pow(min(v(cm, vcm), 0)/below, 2))/r0'
bgn cm outn i='gm/2*v(inn, inp)/(1 + pow(((v(inp) + v(inn))/2 - v(vcm))/input_shift, 2))'
bn outn cm i='v(outn, cm)*(1 + pow(max(v(cm, vcm), 0)/above, 2) + pow(min(v(cm, vcm), 0)/below, 2))/r0'
.ends cp_ota
