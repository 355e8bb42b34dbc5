* stand-in for cp_ota, cp_caparray, cp_cmfb and the five switch cells with ideal parts, for the loop bench's own
* test: an amplifier of known gain, two known poles and a known output resistance, and a common-mode path of
* known gain and two known poles, so both loop gains are known in closed form
.subckt cp_caparray s1top_p s1bot_p s2top_p s2bot_p itop_p ibot_p s1top_n s1bot_n s2top_n s2bot_n itop_n ibot_n vss
cs1p s1top_p s1bot_p 180f
cs2p s2top_p s2bot_p 180f
cip itop_p ibot_p 360f
cs1n s1top_n s1bot_n 180f
cs2n s2top_n s2bot_n 180f
cin itop_n ibot_n 360f
.ends cp_caparray

* SWITCHES
* A behavioural conductance stands in for the sw model, which ngspice 45 loads as open in AC analysis
* whatever its control voltage.
.subckt ideal a b ck vdd vss ron=1 roff=1e15
b1 a b i = v(ck, vss) > v(vdd, vss)/2 ? v(a, b)/ron : v(a, b)/roff
.ends ideal
.subckt cp_switch_sample a b ck ckb vdd vss
x1 a b ck vdd vss ideal
.ends cp_switch_sample
.subckt cp_switch_middle a b ck ckb vdd vss
x1 a b ck vdd vss ideal
.ends cp_switch_middle
.subckt cp_switch_join a b ck ckb vdd vss
x1 a b ck vdd vss ideal
.ends cp_switch_join
.subckt cp_switch_reference a b ck ckb vdd vss
x1 a b ck vdd vss ideal
.ends cp_switch_reference
.subckt cp_switch_summing a b ck ckb vdd vss
x1 a b ck vdd vss ideal
.ends cp_switch_summing

* COMMON-MODE FEEDBACK
* held and refresh capacitors of 50 fF from each output to cmfb, the refresh ones only while p2 is high, and
* cmfb tied to bias while rst is high
.subckt cp_cmfb outp outn cmfb bias vcm p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss
cheldp outp cmfb 50f
cheldn outn cmfb 50f
crefreshp rtop_p rbot_p 50f
crefreshn rtop_n rbot_n 50f
xcmfb_p rtop_p cmfb p2 vdd vss ideal
xout_p rbot_p outp p2 vdd vss ideal
xcmfb_n rtop_n cmfb p2 vdd vss ideal
xout_n rbot_n outn p2 vdd vss ideal
xbias_p rtop_p bias p1 vdd vss ideal
xvcm_p rbot_p vcm p1 vdd vss ideal
xbias_n rtop_n bias p1 vdd vss ideal
xvcm_n rbot_n vcm p1 vdd vss ideal
xreset cmfb bias rst vdd vss ideal
.ends cp_cmfb

* OTA
.subckt cp_ota inp inn outp outn cmfb cmref vcm ibias vdd vss a0=1000 p1=20k p2=20meg rout=1m acm=300 pc1=20k
+ pc2=10meg cgate=100f
rbias ibias vss 100k
rcmref cmref vss 100k
rtop vdd mid 1meg
rbottom mid vss 1meg

* COMMON MODE
* The output common mode moves by -acm (cmfb - cmref) through two poles, and cgate stands for the sinks' gates.
cgate cmfb vss {cgate}
ecmin xc1 vss cmref cmfb 1
rc1 xc1 yc1 1k
cc1 yc1 vss {1/(2*3.141592653589793*1k*pc1)}
ecmbuffer xc2 vss yc1 vss 1
rc2 xc2 yc2 1k
cc2 yc2 vss {1/(2*3.141592653589793*1k*pc2)}
emid midbuffer vss mid vss 1
ecm cm midbuffer yc2 vss {acm}

* POLES
ein x1 vss inp inn 1
r1 x1 y1 1k
c1 y1 vss {1/(2*3.141592653589793*1k*p1)}
ebuffer x2 vss y1 vss 1
r2 x2 y2 1k
c2 y2 vss {1/(2*3.141592653589793*1k*p2)}

* OUTPUT
* The 1 mohm is there because with no output resistance no probe current reaches the load, and the bench's
* current drive divides by that current.
eoutp xp cm y2 vss {a0/2}
eoutn xn cm vss y2 {a0/2}
routp xp outp {rout}
routn xn outn {rout}
.ends cp_ota
