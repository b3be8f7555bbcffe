* frame-match figures: compare pair current against its top node voltage

.param sl_w=%SL_W% sl_l=%SL_L% d_w=%D_W% d_l=%D_L%

vgate gate 0 {vdd}
vtop top 0 0

* CELL SIZES
vpair top pair_top 0
xpair_sl pair_top gate pair_mid 0 nfet w={sl_w} l={sl_l}
xpair_d pair_mid gate 0 0 nfet w={d_w} l={d_l}

* BOTH LENGTHS DOUBLED
vpair2l top pair2l_top 0
xpair2l_sl pair2l_top gate pair2l_mid 0 nfet w={sl_w} l={2*sl_l}
xpair2l_d pair2l_mid gate 0 0 nfet w={d_w} l={2*d_l}

.dc vtop 0 0.85 0.01

.control
run
*%each volt
meas dc pair_%ID% find i(vpair) at=%V%
let pair_ua_%ID% = pair_%ID%*1e6
echo "pair_ua@%V% = $&pair_ua_%ID%"
meas dc pair2l_%ID% find i(vpair2l) at=%V%
let pair2l_ua_%ID% = pair2l_%ID%*1e6
echo "pair2l_ua@%V% = $&pair2l_ua_%ID%"
*%end
.endc

.end
