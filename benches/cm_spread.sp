* spread of the replica's offset: forty copies of cp_ota balanced by an ideal common-mode loop, one operating point
.param vcm={vdd/2}

* ONE COPY
* The inputs sit at vcm and return the differential output with a gain of one half, and the bench's loop
* moves cmfb from cmref until the output common mode is vcm. balance is then cmfb - cmref in mV, which the
* switched-capacitor CMFB passes to the output common mode with a gain of 1.
.subckt balanced_ota balance vcm vdd vss
iibias vdd ibias 1u
xota inp inn outp outn cmfb cmref vcm ibias vdd vss cp_ota
einp inp vcm outn outp 0.5
einn inn vcm outp outn 0.5
ecm cmfb vss vol='v(cmref) + 1000*((v(outp) + v(outn))/2 - v(vcm))'
ebalance balance vss cmfb cmref 1000
.ends balanced_ota

* SUPPLIES
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* COPIES
* Each instance of a kit device draws its own mismatch, so every copy is one sample.
xcopy1 balance1 vcm vdd 0 balanced_ota
xcopy2 balance2 vcm vdd 0 balanced_ota
xcopy3 balance3 vcm vdd 0 balanced_ota
xcopy4 balance4 vcm vdd 0 balanced_ota
xcopy5 balance5 vcm vdd 0 balanced_ota
xcopy6 balance6 vcm vdd 0 balanced_ota
xcopy7 balance7 vcm vdd 0 balanced_ota
xcopy8 balance8 vcm vdd 0 balanced_ota
xcopy9 balance9 vcm vdd 0 balanced_ota
xcopy10 balance10 vcm vdd 0 balanced_ota
xcopy11 balance11 vcm vdd 0 balanced_ota
xcopy12 balance12 vcm vdd 0 balanced_ota
xcopy13 balance13 vcm vdd 0 balanced_ota
xcopy14 balance14 vcm vdd 0 balanced_ota
xcopy15 balance15 vcm vdd 0 balanced_ota
xcopy16 balance16 vcm vdd 0 balanced_ota
xcopy17 balance17 vcm vdd 0 balanced_ota
xcopy18 balance18 vcm vdd 0 balanced_ota
xcopy19 balance19 vcm vdd 0 balanced_ota
xcopy20 balance20 vcm vdd 0 balanced_ota
xcopy21 balance21 vcm vdd 0 balanced_ota
xcopy22 balance22 vcm vdd 0 balanced_ota
xcopy23 balance23 vcm vdd 0 balanced_ota
xcopy24 balance24 vcm vdd 0 balanced_ota
xcopy25 balance25 vcm vdd 0 balanced_ota
xcopy26 balance26 vcm vdd 0 balanced_ota
xcopy27 balance27 vcm vdd 0 balanced_ota
xcopy28 balance28 vcm vdd 0 balanced_ota
xcopy29 balance29 vcm vdd 0 balanced_ota
xcopy30 balance30 vcm vdd 0 balanced_ota
xcopy31 balance31 vcm vdd 0 balanced_ota
xcopy32 balance32 vcm vdd 0 balanced_ota
xcopy33 balance33 vcm vdd 0 balanced_ota
xcopy34 balance34 vcm vdd 0 balanced_ota
xcopy35 balance35 vcm vdd 0 balanced_ota
xcopy36 balance36 vcm vdd 0 balanced_ota
xcopy37 balance37 vcm vdd 0 balanced_ota
xcopy38 balance38 vcm vdd 0 balanced_ota
xcopy39 balance39 vcm vdd 0 balanced_ota
xcopy40 balance40 vcm vdd 0 balanced_ota

.control
set num_threads=1
op
echo "balance_mv = $&v(balance1)"
echo "balance_mv = $&v(balance2)"
echo "balance_mv = $&v(balance3)"
echo "balance_mv = $&v(balance4)"
echo "balance_mv = $&v(balance5)"
echo "balance_mv = $&v(balance6)"
echo "balance_mv = $&v(balance7)"
echo "balance_mv = $&v(balance8)"
echo "balance_mv = $&v(balance9)"
echo "balance_mv = $&v(balance10)"
echo "balance_mv = $&v(balance11)"
echo "balance_mv = $&v(balance12)"
echo "balance_mv = $&v(balance13)"
echo "balance_mv = $&v(balance14)"
echo "balance_mv = $&v(balance15)"
echo "balance_mv = $&v(balance16)"
echo "balance_mv = $&v(balance17)"
echo "balance_mv = $&v(balance18)"
echo "balance_mv = $&v(balance19)"
echo "balance_mv = $&v(balance20)"
echo "balance_mv = $&v(balance21)"
echo "balance_mv = $&v(balance22)"
echo "balance_mv = $&v(balance23)"
echo "balance_mv = $&v(balance24)"
echo "balance_mv = $&v(balance25)"
echo "balance_mv = $&v(balance26)"
echo "balance_mv = $&v(balance27)"
echo "balance_mv = $&v(balance28)"
echo "balance_mv = $&v(balance29)"
echo "balance_mv = $&v(balance30)"
echo "balance_mv = $&v(balance31)"
echo "balance_mv = $&v(balance32)"
echo "balance_mv = $&v(balance33)"
echo "balance_mv = $&v(balance34)"
echo "balance_mv = $&v(balance35)"
echo "balance_mv = $&v(balance36)"
echo "balance_mv = $&v(balance37)"
echo "balance_mv = $&v(balance38)"
echo "balance_mv = $&v(balance39)"
echo "balance_mv = $&v(balance40)"
.endc
.end
