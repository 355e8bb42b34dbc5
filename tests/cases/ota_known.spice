* stand-in for cp_ota with one known pole, for the ota bench's own test: each output is a transconductance of
* gm/2 on the differential input into rout, about a mid-supply node, and the bench's cload is the pole
.subckt cp_ota inp inn outp outn cmfb cmref vcm ibias vdd vss gm=20u rout=100meg
rbias ibias vss 100k
rcmref cmref vss 100k
rtop vdd mid 1meg
rbottom mid vss 1meg
ecm cm vss mid vss 1

* OUTPUTS
gp cm outp inp inn {gm/2}
rp outp cm {rout}
gn cm outn inn inp {gm/2}
rn outn cm {rout}
.ends cp_ota
