* stand-in for cp_caparray with couplings between the nets outside the middle node, for the weights of the
* bench's outer figure; p and n carry unequal values, and the zero-weight couplings, Ci's own plates and one
* coupling of a middle terminal must stay out of the figure
.subckt cp_caparray s1top_p s1bot_p s2top_p s2bot_p itop_p ibot_p s1top_n s1bot_n s2top_n s2bot_n itop_n ibot_n vss
cs1p s1top_p s1bot_p 180f
cs2p s2top_p s2bot_p 181f
cip itop_p ibot_p 362f
cs1n s1top_n s1bot_n 182f
cs2n s2top_n s2bot_n 180f
cin itop_n ibot_n 361f

* WEIGHT 1.5 ON ONE SIDE, -1.5 ACROSS
cp1 s1bot_p s2bot_p 0.4f
cp2 s1bot_p itop_p 0.1f
cn1 s1bot_n s2bot_n 0.2f
cn2 s1bot_n itop_n 0.05f
cx1 s1bot_p s2bot_n 0.07f
cx2 s1bot_p itop_n 0.03f
cx3 s1bot_n s2bot_p 0.02f
cx4 s1bot_n itop_p 0.04f

* WEIGHT -0.5 ON ONE SIDE, 0.5 ACROSS
cp3 s2bot_p ibot_p 0.3f
cn3 s2bot_n ibot_n 0.6f
cx5 ibot_p s2bot_n 0.08f
cx6 ibot_p itop_n 0.09f
cx7 ibot_n s2bot_p 0.05f
cx8 ibot_n itop_p 0.06f

* WEIGHT 0
cz1 s1bot_p ibot_p 0.5f
cz2 s2bot_p itop_p 0.2f
cz3 s1bot_p vss 0.6f
cz4 s2bot_p vss 0.7f
cz5 s1bot_n ibot_n 0.3f
cz6 s1bot_p s1bot_n 0.11f
cz7 ibot_p ibot_n 0.12f
cz8 s2bot_p s2bot_n 0.13f
cz9 itop_p itop_n 0.14f
cz10 itop_n vss 0.15f

* CI'S OWN WIRING, AND A MIDDLE TERMINAL THAT THE MIDDLE-NODE FIGURES COUNT
cw1 itop_p ibot_p 0.25f
cm1 s1top_p s1bot_n 0.3f
.ends cp_caparray
