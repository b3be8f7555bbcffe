* frame-match bias operating point: fm_bias under the whole leg load, every matchline enabled

.param supply={vdd}
.options klu noopiter

* DEVICE UNDER TEST
vbias_vddp vddp vddp_bias 0
vbias_vdd vdd_rail vdd_bias 0
xdut vbp pg_en vddp_bias vdd_bias 0 fm_bias
* NR and NA start from a guess, as in the other benches: the kit's xhigh_po
* model admits a false operating point, and without the guess the operating
* point came out by ngspice's transient fallback at sf_1v62_m40c with the
* reference drawing 24 uA (make word-corners on commit f642a9c).
.nodeset v(xdut.nr)=0.7 v(xdut.na)=0.7


* SUPPLIES
* VDDP is the always-on rail through a header that is on.
vvdd vdd_rail 0 {supply}
vpg_en pg_en 0 {supply}
xheader vddp 0 vdd_rail vdd_rail sky130_fd_pr__pfet_01v8 w=5 l=0.15 mult=80 m=80 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SEARCH CONTROL
* MLRST low and EN_B low hold every source leg on its matchline.
vmlrst mlrst 0 0
vmlrst_b mlrst_b 0 {supply}
ven_b en_b 0 0

* WORDS UNDER MEASUREMENT
* Word 1's matchline is held at 0.4 V, between the 1-bit-mismatch levels and
* the trip, where a search runs its legs. Word 2 has a single mismatch, which
* holds its line near 0.1 V and gives its legs nearly the whole supply.
xw1 ml1 mlrst mlrst_b en_b vbp pg_en mlso1 vddp vdd_rail 0 fm_ml_sense
vml1 ml1 0 0.4
* The legs' current is read at the source that holds the line, not at the
* word's VDDP: with the line at 0.4 V the sense amplifier's latch has a third,
* balanced operating point, and at tt_nom ngspice found it, with SN at 0.85 V
* and 9 uA of crowbar current in the inverter that VDDP carries (make
* word-corners on commit f642a9c read 33.6 uA through VDDP).
xw2 ml2 mlrst mlrst_b en_b vbp pg_en mlso2 vddp vdd_rail 0 fm_ml_sense
cml2 ml2 0 47f
* the stack's current is read through vstack2
vstack2 ml2 ml2_stack 0
xstack2a ml2_stack vdd_rail stack2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack2b stack2 vdd_rail 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REST OF THE ARRAY
.include $ROOT/benches/array_load.spi

.control
* AT THE CORNER'S SUPPLY
op
let i_ml = i(vml1) * 1e6
let i_stack = i(vstack2) * 1e6
echo "i_ml_stack_ua = $&i_stack"
let i_ref = (i(vbias_vddp) + i(vbias_vdd)) * 1e6
let vbp_mv = v(vbp) * 1e3
echo "i_ml_dc_ua = $&i_ml"
echo "i_ref_ua = $&i_ref"
echo "vbp_dc_mv = $&vbp_mv"

* AT BOTH ENDS OF THE SUPPLY RANGE
alterparam supply=1.62
reset
op
let i_low = i(vml1) * 1e6
let i_stack_low = i(vstack2) * 1e6
* each op makes a new plot, so the first figures are carried in variables
set low = $&i_low
set stack_low = $&i_stack_low
alterparam supply=1.98
reset
op
let i_high = i(vml1) * 1e6
let ratio = i_high / $low
let stack_ratio = i(vstack2) * 1e6 / $stack_low
echo "i_ml_1v62_ua = $low"
echo "i_ml_1v98_ua = $&i_high"
echo "supply_ratio = $&ratio"
echo "stack_supply_ratio = $&stack_ratio"
.endc

.end
