* frame-match bias bench: fm_bias waking from sleep under the whole leg load, then searching

.param edge=50p
.param t_on=1n t_first=4n t_cycle=5n t_rst=1.5n searches=16
.param t_end={t_first+searches*t_cycle}
.param vbp_start=0 searching=0 awake=0
.options klu noopiter

* DEVICE UNDER TEST
xdut vbp pg_en vddp vdd_rail 0 fm_bias

* SUPPLIES
* The always-on rail is not called vdd (ngspice-45 turns a node named like a
* parameter into "{vdd}" inside a large subcircuit call). VDDP comes up
* through a pfet header of 400 um, a stand-in for the macro's own.
vvdd vdd_rail 0 {vdd}
vpg_en pg_en 0 pwl(0 {vdd*awake} {t_on} {vdd*awake} {t_on+edge} {vdd})
vpg_en_b pg_en_b 0 pwl(0 {vdd*(1-awake)} {t_on} {vdd*(1-awake)} {t_on+edge} 0)
xheader vddp pg_en_b vdd_rail vdd_rail sky130_fd_pr__pfet_01v8 w=5 l=0.15 mult=80 m=80 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ic v(vddp)=0 v(vbp)={vbp_start*(vdd-0.1)}

* The kit's xhigh_po model admits a false operating point with NR near 5 V,
* which ngspice can land on, so NR and NA start from a guess.
.nodeset v(xdut.nr)=0.7 v(xdut.na)=0.7

* SEARCH CONTROL
* With searching = 0 MLRST stays high and EN_B stays high, so the wake is quiet.
vmlrst mlrst 0 pulse({vdd} {vdd*(1-searching)} {t_first} {edge} {edge} {t_cycle-t_rst-edge} {t_cycle})
vmlrst_b mlrst_b 0 pulse(0 {vdd*searching} {t_first} {edge} {edge} {t_cycle-t_rst-edge} {t_cycle})
ven_b en_b 0 pulse({vdd} {vdd*(1-searching)} {t_first} {edge} {edge} {t_cycle-t_rst-edge} {t_cycle})

* WORDS UNDER MEASUREMENT
* Word 1 has a single mismatch and its own VDDP feed; word 2 is matched.
vvddp_w1 vddp vddp_w1 0
xw1 ml1 mlrst mlrst_b en_b vbp pg_en mlso1 vddp_w1 vdd_rail 0 fm_ml_sense
cml1 ml1 0 47f
xstack1a ml1 vdd_rail stack1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack1b stack1 vdd_rail 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cmlso1 mlso1 0 25f
xw2 ml2 mlrst mlrst_b en_b vbp pg_en mlso2 vddp vdd_rail 0 fm_ml_sense
cml2 ml2 0 47f
cmlso2 mlso2 0 25f

* REST OF THE ARRAY
.include $ROOT/benches/array_load.spi

.tran 20p {t_end} 0 50p
.csparam t_first={t_first} t_cycle={t_cycle} t_rst={t_rst} searches={searches} t_end={t_end}

.control
* LEVEL
* VBP's level is its operating point awake, with no search.
alterparam awake=1
reset
op
let level = v(vbp)
let level_mv = level * 1e3
echo "vbp_level_mv = $&level_mv"
set level = $&level
alterparam awake=0

* QUIET WAKE, FROM VBP AT VSS AND FROM VBP NEAR VDDP
* The settling time runs from VDDP reaching 90% to the last time VBP stood
* more than 10 mV from its level, or is 1000 ns when VBP ends the run outside.
foreach start 0 1
  alterparam vbp_start=$start
  alterparam searching=0
  reset
  run
  let v90 = 0.9 * v(vdd_rail)[length(time)-1]
  meas tran t_vddp90 when v(vddp)=$&v90 rise=1
  let outside = (abs(v(vbp) - $level) gt 0.01) * time
  let settle = (vecmax(outside) - t_vddp90) * 1e9
  * still outside at the end of the run: printed as 1000 ns
  if outside[length(time)-1] gt 0
    let settle = 1000
  end
  if $start = 0
    echo "t_settle_low_ns = $&settle"
  else
    echo "t_settle_high_ns = $&settle"
  end
end

* SEARCHING WAKE
* Every search from VDDP's first 90% on must read word 2 as matched and word 1
* as mismatched; wake_errors counts those that do not.
alterparam vbp_start=0
alterparam searching=1
reset
run
let vdd_v = v(vdd_rail)[length(time)-1]
let errors = 0
let k = 0
while k < searches
  let t1 = t_first + k * t_cycle
  let t2 = t1 + t_cycle - t_rst
  meas tran match_hi max v(mlso2) from=$&t1 to=$&t2
  meas tran mismatch_hi max v(mlso1) from=$&t1 to=$&t2
  if match_hi < 0.9 * vdd_v
    let errors = errors + 1
  end
  if mismatch_hi > 0.1 * vdd_v
    let errors = errors + 1
  end
  let k = k + 1
end
echo "wake_errors = $&errors"

* CURRENT AFTER THE KICK
* I_ML of word 1 over the last ns of the last search, over its VDDP current
* just before that search, and the dip of VBP in that search.
let t_last = t_first + (searches - 1) * t_cycle
let t_before = t_last - 0.2e-9
let t_stop = t_last + t_cycle - t_rst
let t_hold = t_stop - 1e-9
meas tran i_idle avg i(vvddp_w1) from=$&t_before to=$&t_last
meas tran i_search avg i(vvddp_w1) from=$&t_hold to=$&t_stop
let i_ml = (i_search - i_idle) * 1e6
echo "i_ml_ua = $&i_ml"
meas tran vbp_before find v(vbp) at=$&t_last
meas tran vbp_low min v(vbp) from=$&t_last to=$&t_stop
let kick = (vbp_before - vbp_low) * 1e3
echo "vbp_kick_mv = $&kick"
.endc

.end
