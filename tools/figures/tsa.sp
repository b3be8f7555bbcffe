* frame-match figures: sense amplifier delay from the static trip to MLSO_INT and MLSO,
* and the trip as read during the ramp

.param t_start=0.1n
.param slow=0.4e9 fast=1.2e9
.param t_top={t_start + vdd/slow}

vdd vdd 0 {vdd}
vpg_en pg_en 0 {vdd}
vml_slow ml_slow 0 pwl(0 0 {t_start} 0 {t_top} {vdd})
vml_fast ml_fast 0 pwl(0 0 {t_start} 0 {t_start + vdd/fast} {vdd})

* Every device is drawn in fingers of 0.42 um, as the layout draws the sense.
* Each candidate is built twice, on a slow and a fast matchline ramp.
* MPRE is held off and SN starts at vdd from .ic, as after a reset.
* The NAND2 has its MLSO_INT input next to the output.
*%each candidate
xpre_s%ID% sn_s%ID% vdd vdd vdd pfet w=0.42 l=0.15
xsns_s%ID% sn_s%ID% ml_slow 0 0 nfet w=%N% l=0.15 fingers=%NF%
xkeep_s%ID% sn_s%ID% int_s%ID% vdd vdd pfet w=0.42 l=%K%
xinv_n_s%ID% int_s%ID% sn_s%ID% 0 0 nfet w=0.42 l=0.15
xinv_p_s%ID% int_s%ID% sn_s%ID% vdd vdd pfet w=0.84 l=0.15 fingers=2
xnand_n1_s%ID% nand_s%ID% int_s%ID% stack_s%ID% 0 nfet w=0.84 l=0.15 fingers=2
xnand_n2_s%ID% stack_s%ID% pg_en 0 0 nfet w=0.84 l=0.15 fingers=2
xnand_p1_s%ID% nand_s%ID% int_s%ID% vdd vdd pfet w=0.84 l=0.15 fingers=2
xnand_p2_s%ID% nand_s%ID% pg_en vdd vdd pfet w=0.84 l=0.15 fingers=2
xout_n_s%ID% mlso_s%ID% nand_s%ID% 0 0 nfet w=0.84 l=0.15 fingers=2
xout_p_s%ID% mlso_s%ID% nand_s%ID% vdd vdd pfet w=1.68 l=0.15 fingers=4
cload_s%ID% mlso_s%ID% 0 25f
.ic v(sn_s%ID%)={vdd}
xpre_f%ID% sn_f%ID% vdd vdd vdd pfet w=0.42 l=0.15
xsns_f%ID% sn_f%ID% ml_fast 0 0 nfet w=%N% l=0.15 fingers=%NF%
xkeep_f%ID% sn_f%ID% int_f%ID% vdd vdd pfet w=0.42 l=%K%
xinv_n_f%ID% int_f%ID% sn_f%ID% 0 0 nfet w=0.42 l=0.15
xinv_p_f%ID% int_f%ID% sn_f%ID% vdd vdd pfet w=0.84 l=0.15 fingers=2
xnand_n1_f%ID% nand_f%ID% int_f%ID% stack_f%ID% 0 nfet w=0.84 l=0.15 fingers=2
xnand_n2_f%ID% stack_f%ID% pg_en 0 0 nfet w=0.84 l=0.15 fingers=2
xnand_p1_f%ID% nand_f%ID% int_f%ID% vdd vdd pfet w=0.84 l=0.15 fingers=2
xnand_p2_f%ID% nand_f%ID% pg_en vdd vdd pfet w=0.84 l=0.15 fingers=2
xout_n_f%ID% mlso_f%ID% nand_f%ID% 0 0 nfet w=0.84 l=0.15 fingers=2
xout_p_f%ID% mlso_f%ID% nand_f%ID% vdd vdd pfet w=1.68 l=0.15 fingers=4
cload_f%ID% mlso_f%ID% 0 25f
.ic v(sn_f%ID%)={vdd}
*%end

.tran 5p {t_top + 3n}

.control
run
let half = 0.5*v(vdd)[0]
let sn90 = 0.9*v(vdd)[0]
let t_start = 0.1e-9
let slow = 0.4e9
let fast = 1.2e9
*%each candidate
meas tran mlso_s%ID% when v(mlso_s%ID%)=$&half rise=1
meas tran int_s%ID% when v(int_s%ID%)=$&half rise=1
meas tran mlso_f%ID% when v(mlso_f%ID%)=$&half rise=1
meas tran int_f%ID% when v(int_f%ID%)=$&half rise=1
let tsa_s%ID% = (mlso_s%ID% - t_start - %TRIP%/slow)*1e12
let tsai_s%ID% = (int_s%ID% - t_start - %TRIP%/slow)*1e12
let tsa_f%ID% = (mlso_f%ID% - t_start - %TRIP%/fast)*1e12
let tsai_f%ID% = (int_f%ID% - t_start - %TRIP%/fast)*1e12
echo "tsa_ps@%N%_%K%@0.4 = $&tsa_s%ID%"
echo "tsai_ps@%N%_%K%@0.4 = $&tsai_s%ID%"
echo "tsa_ps@%N%_%K%@1.2 = $&tsa_f%ID%"
echo "tsai_ps@%N%_%K%@1.2 = $&tsai_f%ID%"
* the trip as read during the ramp: ML where SN falls through 90% of vdd
meas tran sn_s%ID% when v(sn_s%ID%)=$&sn90 fall=1
meas tran sn_f%ID% when v(sn_f%ID%)=$&sn90 fall=1
let tripdyn_s%ID% = (sn_s%ID% - t_start) * slow
let tripdyn_f%ID% = (sn_f%ID% - t_start) * fast
echo "tripdyn_v@%N%_%K%@0.4 = $&tripdyn_s%ID%"
echo "tripdyn_v@%N%_%K%@1.2 = $&tripdyn_f%ID%"
*%end
.endc

.end
