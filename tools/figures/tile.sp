* frame-match figures: matchline and search-line capacitance of the extracted cell tile

.param ml_top=0.6 t_start=0.1n t_ramp=1n t_end={t_start + t_ramp + 0.5n}

.include %TILE%

vdd vdd 0 {vdd}
vml_ramp ml_ramp 0 pwl(0 0 {t_start} 0 {t_start + t_ramp} {ml_top})
vsl_ramp sl_ramp 0 pwl(0 0 {t_start} 0 {t_start + t_ramp} {vdd})

* Port order: WL0 WL1 ML0 ML1, column 0 BL1 SL1 BL1B BL2B SL2 BL2, column 1 the same, VDD VSS.
* Every cell holds 1 in column 0 and 0 in column 1. Word and bit lines are low.

* KEY MATCHES, ML0 RAMPED
vml_match ml_ramp ml_match 0
xmatch 0 0 ml_match 0  0 vdd 0 0 0 0  0 0 0 0 vdd 0  vdd 0 fm_tcam_tile

* KEY MASKED, ML0 RAMPED
vml_mask ml_ramp ml_mask 0
xmask 0 0 ml_mask 0  0 0 0 0 0 0  0 0 0 0 0 0  vdd 0 fm_tcam_tile

* SL1 OF COLUMN 0 RAMPED, MATCHLINES LOW
vsl sl_ramp sl_column 0
xsl 0 0 0 0  0 sl_column 0 0 0 0  0 0 0 0 0 0  vdd 0 fm_tcam_tile

*%each instance = match mask sl
.ic v(x%ID%.xr0c0_d1)={vdd} v(x%ID%.xr0c0_d1b)=0 v(x%ID%.xr0c0_d2)=0 v(x%ID%.xr0c0_d2b)={vdd}
.ic v(x%ID%.xr1c0_d1)={vdd} v(x%ID%.xr1c0_d1b)=0 v(x%ID%.xr1c0_d2)=0 v(x%ID%.xr1c0_d2b)={vdd}
.ic v(x%ID%.xr0c1_d1)=0 v(x%ID%.xr0c1_d1b)={vdd} v(x%ID%.xr0c1_d2)={vdd} v(x%ID%.xr0c1_d2b)=0
.ic v(x%ID%.xr1c1_d1)=0 v(x%ID%.xr1c1_d1b)={vdd} v(x%ID%.xr1c1_d2)={vdd} v(x%ID%.xr1c1_d2b)=0
*%end

.options klu
.tran 5p {t_end}

.control
run
let t_stop = time[length(time) - 1]
let span = v(vdd)[0]
let ml_top = v(ml_ramp)[length(time) - 1]
meas tran q_match integ i(vml_match) from=0 to=$&t_stop
meas tran q_mask integ i(vml_mask) from=0 to=$&t_stop
meas tran q_sl integ i(vsl) from=0 to=$&t_stop

* Two cells share ML0 and two share the column's SL1.
let cml_match = q_match/ml_top/2*1e15
let cml_mask = q_mask/ml_top/2*1e15
let csl = q_sl/span/2*1e15
echo "cml_match_ff = $&cml_match"
echo "cml_mask_ff = $&cml_mask"
echo "csl_ff = $&csl"

* The stored data must survive the run, or the figures are of another state.
let held = 1
*%each instance = match mask sl
if v(x%ID%.xr0c0_d1)[length(time) - 1] < 0.9*span
  let held = 0
end
if v(x%ID%.xr0c1_d2)[length(time) - 1] < 0.9*span
  let held = 0
end
*%end
echo "data_held = $&held"
.endc

.end
