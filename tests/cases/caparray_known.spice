* stand-in for cp_caparray with known ideal capacitors, for the bench's own test
.subckt cp_caparray s1top_p s1bot_p s2top_p s2bot_p itop_p ibot_p s1top_n s1bot_n s2top_n s2bot_n itop_n ibot_n vss
cs1p s1top_p s1bot_p 70f
cs2p s2top_p s2bot_p 72f
cip itop_p ibot_p 143f
cs1n s1top_n s1bot_n 72f
cs2n s2top_n s2bot_n 70f
cin itop_n ibot_n 141f

* PARASITICS
cmiddle_p s1top_p s2top_p 0.2f
cs1top_p_vss s1top_p vss 0.7f
cs2top_p_ibot s2top_p ibot_p 0.35f
cs2top_p_s1bot s2top_p s1bot_p 0.14f
cs1top_n_vss s1top_n vss 1.44f
cs2top_n_vss s2top_n vss 0.36f
cs2top_n_s2top_p s2top_n s2top_p 0.36f
.ends cp_caparray
