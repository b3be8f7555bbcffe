* frame-match figures: a word's source current after the kick of the whole leg load

* fm_bias (the schematic netlist that make writes from xschem/fm_bias.sch)
* biases 18 source paths, the 16 words and the replica's two, each with
* %LEGS% legs of %SRC_W% / %SRC_L% and MEN of %MEN_W% / 0.15, as in the sense
* amplifier. EN_B falls at t_en and every path turns on at once, so that VBP
* takes the kick of a search. Nine paths drive matchlines held at 0 to 1.0 V,
* the other nine lines sit at 0.3 V, near a 1-bit-mismatch level.
.include %BIAS_NETLIST%

.param t_en=0.5n edge=50p t_from=0.7n t_to=1.5n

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
*%each path
xleg%ID% src%ID% vbp vdd vdd sky130_fd_pr__pfet_01v8 w=%SRC_W% l=%SRC_L% ad={%SRC_W%*0.29} as={%SRC_W%*0.29} pd={2*(%SRC_W%+0.29)} ps={2*(%SRC_W%+0.29)} mult=%LEGS% m=%LEGS%
xmen%ID% ml%ID% en_b src%ID% vdd pfet w=%MEN_W% l=0.15
vml%ID% ml%ID% 0 %V%
*%end
*%each other
xleg%ID% src%ID% vbp vdd vdd sky130_fd_pr__pfet_01v8 w=%SRC_W% l=%SRC_L% ad={%SRC_W%*0.29} as={%SRC_W%*0.29} pd={2*(%SRC_W%+0.29)} ps={2*(%SRC_W%+0.29)} mult=%LEGS% m=%LEGS%
xmen%ID% ml%ID% en_b src%ID% vdd pfet w=%MEN_W% l=0.15
vml%ID% ml%ID% 0 0.3
*%end

.options klu noopiter
.tran 10p {t_to}

.control
run
let t_from = 0.7e-9
let t_to = 1.5e-9
meas tran ibias avg i(vbias) from=0 to=0.4e-9
let ibias_ua = ibias * 1e6
echo "ibias_ua = $&ibias_ua"
meas tran vbp0 find v(vbp) at=0.4e-9
echo "vbp_bias_v = $&vbp0"
meas tran vbp_low min v(vbp) from=0.5e-9 to=$&t_to
let kick_mv = (vbp0 - vbp_low) * 1e3
echo "kick_mv = $&kick_mv"
echo "ramp_legs = %LEGS%"
*%each path
meas tran iml%ID% avg i(vml%ID%) from=$&t_from to=$&t_to
let iml%ID%_ua = iml%ID% * 1e6
echo "iml_ua@%V% = $&iml%ID%_ua"
*%end
.endc

.end
