* frame-match figures: a word's source current after the kick of the whole leg load,
* and the charge that the source node gives the line when the search starts

* fm_bias (the schematic netlist that make writes from xschem/fm_bias.sch)
* biases 18 drawn sense amplifiers (signoff's extraction of fm_ml_sense, with
* its %LEGS% legs of %SRC_W% / %SRC_L% and MEN of %MEN_W% / 0.15): the 16 words
* and the replica's two. EN_B falls at t_en and every path turns on at once, so
* that VBP takes the kick of a search. Nine paths drive matchlines held at 0 to
* 1.0 V, the other nine lines sit at 0.3 V, near a 1-bit-mismatch level.
* MLRST is low and MLRST_B high throughout, as in a search. The current is
* read 0.2 to 1.0 ns after EN_B falls (iml_ua) and again 3.0 to 4.0 ns after
* (imllate_ua), as VBP recovers from the kick.
.include %BIAS_NETLIST%
.include %SENSE%

.param t_en=0.5n edge=50p t_from=0.7n t_to=1.5n t_late=3.5n t_end=4.5n

vdd vdd 0 {vdd}
vpg_en pg_en 0 {vdd}
ven_b en_b 0 pwl(0 {vdd} {t_en} {vdd} {t_en+edge} 0)

* BIAS
* The reference has a supply of its own, for its static current. The kit's
* xhigh_po model admits a false operating point with NR near 5 V, so NR and
* NA start from a guess.
vbias vdd vdd_bias 0
xbias vbp pg_en vdd_bias vdd 0 fm_bias
.nodeset v(xbias.nr)=0.7 v(xbias.na)=0.7

* SOURCE PATHS
* Port order: ML MLRST MLRST_B EN_B VBP PG_EN MLSO VDDP VDD VSS.
*%each path
xsense%ID% ml%ID% 0 vdd en_b vbp pg_en mlso%ID% vdd vdd 0 fm_ml_sense
vml%ID% ml%ID% 0 %V%
*%end
*%each other
xsense%ID% ml%ID% 0 vdd en_b vbp pg_en mlso%ID% vdd vdd 0 fm_ml_sense
vml%ID% ml%ID% 0 0.3
*%end

.options klu noopiter
.tran 10p {t_end}

.control
run
let t_from = 0.7e-9
let t_to = 1.5e-9
let t_late = 3.5e-9
let t_end = 4.5e-9
meas tran ibias avg i(vbias) from=0 to=0.4e-9
let ibias_ua = ibias * 1e6
echo "ibias_ua = $&ibias_ua"
meas tran vbp0 find v(vbp) at=0.4e-9
echo "vbp_bias_v = $&vbp0"
meas tran vbp_low min v(vbp) from=0.5e-9 to=$&t_to
let kick_mv = (vbp0 - vbp_low) * 1e3
echo "kick_mv = $&kick_mv"
echo "ramp_legs = %LEGS%"
* The step: what the line takes from EN_B's edge to t_from beyond the
* current after the kick, which is the charge that the source node gives up
* as it falls to where MEN carries the legs' current.
let t_en = 0.5e-9
*%each path
meas tran iml%ID% avg i(vml%ID%) from=$&t_from to=$&t_to
let iml%ID%_ua = iml%ID% * 1e6
echo "iml_ua@%V% = $&iml%ID%_ua"
meas tran q%ID% integ i(vml%ID%) from=$&t_en to=$&t_from
let qstep%ID%_fc = (q%ID% - iml%ID% * (t_from - t_en)) * 1e15
echo "qstep_fc@%V% = $&qstep%ID%_fc"
meas tran late%ID% avg i(vml%ID%) from=$&t_late to=$&t_end
let late%ID%_ua = late%ID% * 1e6
echo "imllate_ua@%V% = $&late%ID%_ua"
*%end
.endc

.end
