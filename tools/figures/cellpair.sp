* frame-match figures: current of the drawn compare stack against its matchline's voltage

* One cell of signoff's extraction of fm_tcam_tile holds 1 and sees the key 0
* (SL2 high), so one compare stack conducts from ML0 to VSS through the cell's
* own wiring. ML0 rises slowly enough that its capacitance carries less than
* 0.1 uA, and the current is read as ML0 passes each level.

.param t_ramp=40n ml_top=0.85

.include %TILE%

vdd vdd 0 {vdd}
vml ml_src 0 pwl(0 0 {t_ramp} {ml_top})
vsl sl_key 0 {vdd}

* Port order: WL0 WL1 ML0 ML1, column 0 BL1 SL1 BL1B BL2B SL2 BL2, column 1 the same, VDD VSS.
* Every cell holds 1 in column 0 and 0 in column 1. Word and bit lines are low.
vpair ml_src ml0 0
xpair 0 0 ml0 0  0 0 0 0 sl_key 0  0 0 0 0 0 0  vdd 0 fm_tcam_tile
.ic v(xpair.xr0c0_d1)={vdd} v(xpair.xr0c0_d1b)=0 v(xpair.xr0c0_d2)=0 v(xpair.xr0c0_d2b)={vdd}
.ic v(xpair.xr1c0_d1)={vdd} v(xpair.xr1c0_d1b)=0 v(xpair.xr1c0_d2)=0 v(xpair.xr1c0_d2b)={vdd}
.ic v(xpair.xr0c1_d1)=0 v(xpair.xr0c1_d1b)={vdd} v(xpair.xr0c1_d2)={vdd} v(xpair.xr0c1_d2b)=0
.ic v(xpair.xr1c1_d1)=0 v(xpair.xr1c1_d1b)={vdd} v(xpair.xr1c1_d2)={vdd} v(xpair.xr1c1_d2b)=0

.options klu
* The run ends 1 ns before the ramp's top (0.83 V), whose corner stalled the
* time step at two corners.
.tran 20p {t_ramp - 1n}

.control
run
let slope = 0.85/40e-9
*%each volt
let t%ID% = %V%/slope
meas tran pairx_%ID% find i(vpair) at=$&t%ID%
let pairx_ua_%ID% = pairx_%ID%*1e6
echo "pairx_ua@%V% = $&pairx_ua_%ID%"
*%end
* The stored data must survive the run, or the figures are of another state.
let held = 1
if v(xpair.xr0c0_d1)[length(time) - 1] < 0.9*v(vdd)[0]
  let held = 0
end
echo "data_held = $&held"
.endc

.end
