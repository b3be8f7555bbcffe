* frame-match second simulation: a word's source current after the kick,
* on the drawn reference and the array's VBP load of the word bench

* The ramp deck biases 18 drawn sense amplifiers from the schematic fm_bias
* with their lines held still. Here signoff's extraction of fm_bias biases
* the word bench's array load (the other 15 words and the replica, whose
* lines rise into 47 fF, the odd ones against a mismatch) and one sense
* amplifier whose line is held at %V% V.

.include %BIAS%
.include %SENSE%

.param t_en=0.5n edge=50p

vvdd vdd_rail 0 {vdd}
vvddp vddp 0 {vdd}
vpg_en pg_en 0 {vdd}
vmlrst mlrst 0 pwl(0 {vdd} {t_en} {vdd} {t_en+edge} 0)
vmlrst_b mlrst_b 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
ven_b en_b 0 pwl(0 {vdd} {t_en} {vdd} {t_en+edge} 0)

* The kit's xhigh_po model admits a false operating point with NR near 5 V,
* so NR and NA start from a guess.
xbias vbp pg_en vddp vdd_rail 0 fm_bias
.nodeset v(xbias.nr)=0.7 v(xbias.na)=0.7
.include %ARRAY_LOAD%

* Port order: ML MLRST MLRST_B EN_B VBP PG_EN MLSO VDDP VDD VSS.
xword ml_word mlrst mlrst_b en_b vbp pg_en mlso_word vddp vdd_rail 0 fm_ml_sense
vml ml_word 0 %V%

.options klu noopiter
.tran 10p 1.5n

.control
run
* the ramp deck's window, 0.2 to 1.0 ns after EN_B falls
meas tran iml avg i(vml) from=0.7e-9 to=1.5e-9
let iml_ua = iml*1e6
echo "iml_kick_ua = $&iml_ua"
.endc

.end
