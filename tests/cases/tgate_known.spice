* stand-in for cp_tgate with an ideal switch and known capacitors, for the bench's own test
.subckt cp_tgate a b ck ckb vdd vss
sw a b ck vss ideal
ca a vss 0.4f
cb b vss 0.5f
cack a ck 0.1f
cbckb b ckb 0.2f
cckvdd ck vdd 0.3f
.model ideal sw vt=1.5 vh=0.1 ron=12k roff=1e15
.ends cp_tgate
