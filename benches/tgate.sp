* on-resistance and terminal capacitances of the transmission gate, cp_tgate
.param vfs=0.8 vlow={vdd/2 - vfs} vhigh={vdd/2 + 1.5*vfs}

* SUPPLIES AND SWEEP LIMITS
vvdd vdd 0 {vdd}
vlow low 0 {vlow}
vhigh high 0 {vhigh}

* SWITCH ON
* b sits 1 mV above a, so the current through vab gives the on-resistance
xon a1 b1 ck1 ckb1 vdd 0 cp_tgate
vck1 ck1 0 {vdd} ac 0
vckb1 ckb1 0 0 ac 0
va1 a1 0 {vdd/2} ac 0
vab1 b1 a1 1m

* SWITCH OFF
xoff a2 b2 ck2 ckb2 vdd 0 cp_tgate
vck2 ck2 0 0
vckb2 ckb2 0 {vdd}
va2 a2 0 {vdd/2} ac 0
vb2 b2 0 {vdd/2} ac 0

.control
set num_threads=1

* ON-RESISTANCE OVER THE SIGNAL RANGE
op
let low = v(low)
let high = v(high)
dc va1 $&low $&high 10m
let ron = 1e-3/abs(i(vab1))/1e3
meas dc ron_max_kohm max ron
meas dc ron_min_kohm min ron
let ron_low = ron[0]
echo "ron_low_kohm = $&ron_low"

* CAPACITANCES AT VCM, IN FF AT 1 MHZ
* a and b of the closed switch move together, so con is the whole on-state load on the middle node
alter vab1 dc = 0
alter @va1[acmag] = 1
ac lin 1 1meg 1meg
let con = -imag(i(va1))/(2*pi*1e-9)
echo "con_ff = $&con"
alter @va1[acmag] = 0
alter @vck1[acmag] = 1
ac lin 1 1meg 1meg
let cck = -imag(i(vck1))/(2*pi*1e-9)
echo "cck_ff = $&cck"
alter @vck1[acmag] = 0
alter @vckb1[acmag] = 1
ac lin 1 1meg 1meg
let cckb = -imag(i(vckb1))/(2*pi*1e-9)
echo "cckb_ff = $&cckb"

alter @va2[acmag] = 1
ac lin 1 1meg 1meg
let coff = -imag(i(va2))/(2*pi*1e-9)
let cab = imag(i(vb2))/(2*pi*1e-9)
echo "coff_ff = $&coff"
echo "cab_off_ff = $&cab"
alter @va2[acmag] = 0
alter @vb2[acmag] = 1
ac lin 1 1meg 1meg
let coff = -imag(i(vb2))/(2*pi*1e-9)
echo "coff_ff = $&coff"
.endc
.end
