* stand-in for the five switch classes, for the bench's own test: known capacitors, and an on-resistance that
* rises linearly to a peak, 10 kohm per volt on either side, so each position's figure is known from its range
.param sample_peak=2.2 middle_peak=1.0 join_peak=1.8 reference_peak=1.9 summing_peak=1.4

.subckt tent a b ck vss peak=1 top=10k
b1 a b i = v(ck, vss) > 1.5 ? v(a, b)/({top} - 10k*abs(v(a, vss) - {peak})) : 1e-15*v(a, b)
.ends tent

.subckt cp_switch_sample a b ck ckb vdd vss
x1 a b ck vss tent peak={sample_peak} top=20k
ca a vss 1.1f
cb b vss 1.2f
cab a b 0.1f
.ends cp_switch_sample

.subckt cp_switch_middle a b ck ckb vdd vss
x1 a b ck vss tent peak={middle_peak} top=30k
ca a vss 0.5f
cb b vss 0.9f
cab a b 0.2f
.ends cp_switch_middle

.subckt cp_switch_join a b ck ckb vdd vss
x1 a b ck vss tent peak={join_peak} top=40k
ca a vss 1.5f
cb b vss 1.3f
cab a b 0.3f
.ends cp_switch_join

.subckt cp_switch_reference a b ck ckb vdd vss
x1 a b ck vss tent peak={reference_peak} top=50k
ca a vss 4.0f
cb b vss 5.0f
cab a b 0.4f
.ends cp_switch_reference

.subckt cp_switch_summing a b ck ckb vdd vss
x1 a b ck vss tent peak={summing_peak} top=60k
ca a vss 3.0f
cb b vss 2.0f
cab a b 0.5f
.ends cp_switch_summing
