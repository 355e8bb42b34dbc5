* stand-in for cp_caparray with a coupling from each middle terminal to every other net, for the weights of
* the bench's middle-node figures; p and n carry unequal values, larger on p for some nets and on n for others,
* and the weighted figure is worse on p for s1top and worse on n for s2top
.subckt cp_caparray s1top_p s1bot_p s2top_p s2bot_p itop_p ibot_p s1top_n s1bot_n s2top_n s2bot_n itop_n ibot_n vss
cs1p s1top_p s1bot_p 180f
cs2p s2top_p s2bot_p 181f
cip itop_p ibot_p 362f
cs1n s1top_n s1bot_n 182f
cs2n s2top_n s2bot_n 180f
cin itop_n ibot_n 361f

* THE TWO MIDDLE TERMINALS OF A SIDE, ONE NODE IN PHASE 2
cjoin_p s1top_p s2top_p 0.25f
cjoin_n s1top_n s2top_n 0.33f

* BETWEEN THE MIDDLE TERMINALS OF THE TWO SIDES, SEEN FROM BOTH
c11 s1top_p s1top_n 0.07f
c12 s1top_p s2top_n 0.04f
c21 s2top_p s1top_n 0.03f
c22 s2top_p s2top_n 0.02f

* FROM S1TOP_P
ca1 s1top_p vss 0.5f
ca2 s1top_p ibot_p 0.2f
ca3 s1top_p itop_p 0.3f
ca4 s1top_p s2bot_p 0.1f
ca5 s1top_p s1bot_n 0.05f
ca6 s1top_p s2bot_n 0.06f
ca7 s1top_p itop_n 0.08f
ca8 s1top_p ibot_n 0.09f

* FROM S2TOP_P
cb1 s2top_p vss 0.3f
cb2 s2top_p ibot_p 0.12f
cb3 s2top_p itop_p 0.2f
cb4 s2top_p s1bot_p 0.11f
cb5 s2top_p s1bot_n 0.03f
cb6 s2top_p s2bot_n 0.05f
cb7 s2top_p itop_n 0.04f
cb8 s2top_p ibot_n 0.06f

* FROM S1TOP_N
cc1 s1top_n vss 0.6f
cc2 s1top_n ibot_n 0.1f
cc3 s1top_n itop_n 0.35f
cc4 s1top_n s2bot_n 0.15f
cc5 s1top_n s1bot_p 0.02f
cc6 s1top_n s2bot_p 0.07f
cc7 s1top_n itop_p 0.01f
cc8 s1top_n ibot_p 0.05f

* FROM S2TOP_N
cd1 s2top_n vss 0.35f
cd2 s2top_n ibot_n 0.15f
cd3 s2top_n itop_n 0.1f
cd4 s2top_n s1bot_n 0.2f
cd5 s2top_n s1bot_p 0.04f
cd6 s2top_n s2bot_p 0.02f
cd7 s2top_n itop_p 0.06f
cd8 s2top_n ibot_p 0.03f
.ends cp_caparray
