* frame-match bias loop stability: fm_bias awake under the whole leg load, kicked once

.param kick=10u t_kick=5n w_kick=1n t_end=100n
.options klu noopiter

* DEVICE UNDER TEST
xdut vbp pg_en vddp vdd_rail 0 fm_bias

* SUPPLIES
* The periphery is awake from the start: PG_EN high, the header on.
vvdd vdd_rail 0 {vdd}
vpg_en pg_en 0 {vdd}
xheader vddp 0 vdd_rail vdd_rail sky130_fd_pr__pfet_01v8 w=5 l=0.15 mult=80 m=80 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The kit's xhigh_po model admits a false operating point with NR near 5 V,
* which ngspice can land on, so NR and NA start from a guess.
.nodeset v(xdut.nr)=0.7 v(xdut.na)=0.7

* SEARCH CONTROL
* MLRST high and EN_B high: no search, every matchline held low.
vmlrst mlrst 0 {vdd}
vmlrst_b mlrst_b 0 0
ven_b en_b 0 {vdd}

* WORDS UNDER MEASUREMENT
* The two words of the bias bench, idle, so that VBP carries the same load.
xw1 ml1 mlrst mlrst_b en_b vbp pg_en mlso1 vddp vdd_rail 0 fm_ml_sense
cml1 ml1 0 47f
cmlso1 mlso1 0 25f
xw2 ml2 mlrst mlrst_b en_b vbp pg_en mlso2 vddp vdd_rail 0 fm_ml_sense
cml2 ml2 0 47f
cmlso2 mlso2 0 25f

* REST OF THE ARRAY
.include $ROOT/benches/array_load.spi

* THE KICK
* A current pulse out of VBP, about 10 fC: a small step of VBP's charge,
* which a stable loop returns and an unstable one grows into an oscillation.
ikick vbp 0 pulse(0 {kick} {t_kick} 50p 50p {w_kick} 1)

.tran 20p {t_end} 0 50p
.csparam t_kick={t_kick} w_kick={w_kick} t_end={t_end}

.control
run
* VBP's level is its mean over the ns before the kick.
let t_before = t_kick - 1e-9
meas tran level avg v(vbp) from=$&t_before to=$&t_kick
let dev = abs(v(vbp) - level)
* the largest step in the 10 ns after the kick, and the largest deviation
* over the last 40 ns of the run
let t_peak_end = t_kick + 10e-9
meas tran peak max dev from=$&t_kick to=$&t_peak_end
let t_late = t_end - 40e-9
meas tran late max dev from=$&t_late to=$&t_end
let kick_mv = peak * 1e3
let late_mv = late * 1e3
let ratio = late / peak
echo "kick_step_mv = $&kick_mv"
echo "ring_late_mv = $&late_mv"
echo "ring_ratio = $&ratio"
.endc

.end
