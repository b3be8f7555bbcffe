* frame-match second simulation of the sizing predictions at one corner

.include %TILE%

vdd vdd 0 {vdd}

* Port order: WL0 WL1 ML0 ML1, column 0 BL1 SL1 BL1B BL2B SL2 BL2, column 1 the same, VDD VSS.
* Every tile stores 1 in column 0 and 0 in column 1; word and bit lines are low.

* V_1MM: KEY 0 0, COLUMN 0 MISMATCHES. ML0 carries the rest of a word's line
* as a capacitor, starts from the step at the end of the step window (time 0
* here) and takes the source current after the kick, which falls to the
* late current between the two windows' middles.
iv1mm vdd ml_v1mm pwl(0 %I_EARLY%u %T_EARLY%n %I_EARLY%u %T_LATE%n %I_LATE%u)
cv1mm ml_v1mm 0 %C_REST%f
xv1mm 0 0 ml_v1mm 0  0 0 0 0 vdd 0  0 0 0 0 vdd 0  vdd 0 fm_tcam_tile
.ic v(ml_v1mm)=%V_STEP%

* T_ML: KEY 1 0 MATCHES, ML0 FED WITH THE WORD'S CURRENT PER CELL
itml vdd ml_tml dc %I_TILE%u
xtml 0 0 ml_tml 0  0 vdd 0 0 0 0  0 0 0 0 vdd 0  vdd 0 fm_tcam_tile
.ic v(ml_tml)=0

* SEARCH-LINE FLIP: SL1 OF COLUMN 0 DRIVEN HIGH BY A DRIVER ON ITS OWN SUPPLY
vdrive drive_supply 0 {vdd}
* The nfet is turned off before the pfet turns on, so that no current runs
* through both and the supply's charge is the line's alone.
vin_n sl_in_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vin_p sl_in_p 0 pwl(0 {vdd} 0.6n {vdd} 0.65n 0)
xdrive_n sl_column sl_in_n 0 0 nfet w=%DRV_N% l=0.15
xdrive_p sl_column sl_in_p drive_supply vdd pfet w=%DRV_P% l=0.15
* the rest of what fm_sl_driver hangs on the line: the equaliser's and the
* clamp's drains, both off, and the gate of the decision nfet
xdrive_eq sl_column 0 0 0 nfet w=%EQ_W% l=0.15
xdrive_clamp sl_column 0 0 0 nfet w=%CLAMP_W% l=0.15
xdrive_decide 0 sl_column 0 0 nfet w=%DECIDE_W% l=0.15
xsl 0 0 0 0  0 sl_column 0 0 0 0  0 0 0 0 0 0  vdd 0 fm_tcam_tile

* SENSE TRIP ON A SLOW RAMP
vml_ramp ml_ramp 0 pwl(0 0 0.1n 0 {0.1n + vdd/0.05e9} {vdd})
xsns sn ml_ramp 0 0 nfet w=%SNS_W% l=0.15 fingers=%SNS_NF%
xkeep sn 0 vdd vdd pfet w=0.42 l=%KEEP_L%

*%each instance = v1mm tml sl
.ic v(x%ID%.xr0c0_d1)={vdd} v(x%ID%.xr0c0_d1b)=0 v(x%ID%.xr0c0_d2)=0 v(x%ID%.xr0c0_d2b)={vdd}
.ic v(x%ID%.xr1c0_d1)={vdd} v(x%ID%.xr1c0_d1b)=0 v(x%ID%.xr1c0_d2)=0 v(x%ID%.xr1c0_d2b)={vdd}
.ic v(x%ID%.xr0c1_d1)=0 v(x%ID%.xr0c1_d1b)={vdd} v(x%ID%.xr0c1_d2)={vdd} v(x%ID%.xr0c1_d2b)=0
.ic v(x%ID%.xr1c1_d1)=0 v(x%ID%.xr1c1_d1b)={vdd} v(x%ID%.xr1c1_d2)={vdd} v(x%ID%.xr1c1_d2b)=0
*%end

.options klu
.tran 5p {0.1n + vdd/0.05e9} 0 20p

.control
run
let span = v(vdd)[0]
let last = length(time) - 1
meas tran v1mm max v(ml_v1mm) from=0 to=%T_WINDOW%n
echo "v1mm_v = $&v1mm"
meas tran t_cross when v(ml_tml)=%V_TRIP% rise=1
let t_ml = t_cross*1e9
echo "t_ml_ns = $&t_ml"
meas tran q_drive integ i(vdrive) from=0.5n to=3n
let e_flip = -q_drive*span*1e15
echo "e_flip_fj = $&e_flip"
let level = 0.9*span
meas tran t_trip when v(sn)=$&level fall=1
meas tran trip find v(ml_ramp) at=$&t_trip
echo "trip_v = $&trip"
.endc

.end
