* stand-in with unequal sides, Ca on p only and Cb on n only, for the passive bench's own test
.subckt cp_caparray s1top_p s1bot_p s2top_p s2bot_p itop_p ibot_p s1top_n s1bot_n s2top_n s2bot_n itop_n ibot_n vss
cs1p s1top_p s1bot_p 100f
cs2p s2top_p s2bot_p 100f
cip itop_p ibot_p 200f
cs1n s1top_n s1bot_n 100f
cs2n s2top_n s2bot_n 100f
cin itop_n ibot_n 200f

* MIDDLE NODE
* ca holds vcm from phase 1, cb the input; each side carries one of them
cap s1top_p vss 12f
cbn s2top_n vss 8f
.ends cp_caparray

* SWITCHES
.subckt cp_switch_sample a b ck ckb vdd vss
s1 a b ck vss ideal
.ends cp_switch_sample
.subckt cp_switch_middle a b ck ckb vdd vss
s1 a b ck vss ideal
.ends cp_switch_middle
.subckt cp_switch_join a b ck ckb vdd vss
s1 a b ck vss ideal
.ends cp_switch_join
.subckt cp_switch_reference a b ck ckb vdd vss
s1 a b ck vss ideal
.ends cp_switch_reference
.subckt cp_switch_summing a b ck ckb vdd vss
s1 a b ck vss ideal
.ends cp_switch_summing
.model ideal sw vt=1.5 vh=0.1 ron=10k roff=1e15
