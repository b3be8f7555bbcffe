* frame-match figures: sense amplifier delay from the static trip to MLSO_INT and MLSO,
* to SN under the replica's load and to EN_B through the MLOFF gate, and the trip as read during the ramp

.param t_start=0.1n
.param slow=0.4e9 fast=1.2e9
.param t_top={t_start + vdd/slow}

vdd vdd 0 {vdd}
vpg_en pg_en 0 {vdd}
vml_slow ml_slow 0 pwl(0 0 {t_start} 0 {t_top} {vdd})
vml_fast ml_fast 0 pwl(0 0 {t_start} 0 {t_start + vdd/fast} {vdd})

* Every device is drawn in fingers of 0.42 um, as the layout draws the sense.
* Each candidate is built on a slow and a fast matchline ramp, three times on
* each: bare (s, f), with the replica's load on SN (rs, rf) and with the
* delay line's load on SN (ls, lf).
* MPRE is held off and SN starts at vdd from .ic, as after a reset.
* The NAND2 has its MLSO_INT input next to the output.
* The replica's SN drives the delay line's MEN gate. The line's SN drives
* the MLOFF gate's NAND2, whose MLEN input is held high on the nfet next to
* EN_B, and EN_B drives the MEN gates of 16 words and the replica, drawn here
* as one device of 102 fingers. Every MEN gate has its source, drain and body
* on vdd. The EN_B wire is taken as 17 rows of 3.04 um at the hand model's
* 0.15 fF/um (wire_ff_um), 7.75 fF.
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
xpre_rs%ID% sn_rs%ID% vdd vdd vdd pfet w=0.42 l=0.15
xsns_rs%ID% sn_rs%ID% ml_slow 0 0 nfet w=%N% l=0.15 fingers=%NF%
xkeep_rs%ID% sn_rs%ID% int_rs%ID% vdd vdd pfet w=0.42 l=%K%
xinv_n_rs%ID% int_rs%ID% sn_rs%ID% 0 0 nfet w=0.42 l=0.15
xinv_p_rs%ID% int_rs%ID% sn_rs%ID% vdd vdd pfet w=0.84 l=0.15 fingers=2
xnand_n1_rs%ID% nand_rs%ID% int_rs%ID% stack_rs%ID% 0 nfet w=0.84 l=0.15 fingers=2
xnand_n2_rs%ID% stack_rs%ID% pg_en 0 0 nfet w=0.84 l=0.15 fingers=2
xnand_p1_rs%ID% nand_rs%ID% int_rs%ID% vdd vdd pfet w=0.84 l=0.15 fingers=2
xnand_p2_rs%ID% nand_rs%ID% pg_en vdd vdd pfet w=0.84 l=0.15 fingers=2
xout_n_rs%ID% mlso_rs%ID% nand_rs%ID% 0 0 nfet w=0.84 l=0.15 fingers=2
xout_p_rs%ID% mlso_rs%ID% nand_rs%ID% vdd vdd pfet w=1.68 l=0.15 fingers=4
cload_rs%ID% mlso_rs%ID% 0 25f
.ic v(sn_rs%ID%)={vdd}
xmen_rs%ID% vdd sn_rs%ID% vdd vdd pfet w=2.52 l=0.15 fingers=6
xpre_ls%ID% sn_ls%ID% vdd vdd vdd pfet w=0.42 l=0.15
xsns_ls%ID% sn_ls%ID% ml_slow 0 0 nfet w=%N% l=0.15 fingers=%NF%
xkeep_ls%ID% sn_ls%ID% int_ls%ID% vdd vdd pfet w=0.42 l=%K%
xinv_n_ls%ID% int_ls%ID% sn_ls%ID% 0 0 nfet w=0.42 l=0.15
xinv_p_ls%ID% int_ls%ID% sn_ls%ID% vdd vdd pfet w=0.84 l=0.15 fingers=2
xnand_n1_ls%ID% nand_ls%ID% int_ls%ID% stack_ls%ID% 0 nfet w=0.84 l=0.15 fingers=2
xnand_n2_ls%ID% stack_ls%ID% pg_en 0 0 nfet w=0.84 l=0.15 fingers=2
xnand_p1_ls%ID% nand_ls%ID% int_ls%ID% vdd vdd pfet w=0.84 l=0.15 fingers=2
xnand_p2_ls%ID% nand_ls%ID% pg_en vdd vdd pfet w=0.84 l=0.15 fingers=2
xout_n_ls%ID% mlso_ls%ID% nand_ls%ID% 0 0 nfet w=0.84 l=0.15 fingers=2
xout_p_ls%ID% mlso_ls%ID% nand_ls%ID% vdd vdd pfet w=1.68 l=0.15 fingers=4
cload_ls%ID% mlso_ls%ID% 0 25f
.ic v(sn_ls%ID%)={vdd}
xen_n1_ls%ID% en_b_ls%ID% vdd en_x_ls%ID% 0 nfet w=5.04 l=0.15 fingers=12
xen_n2_ls%ID% en_x_ls%ID% sn_ls%ID% 0 0 nfet w=5.04 l=0.15 fingers=12
xen_p1_ls%ID% en_b_ls%ID% vdd vdd vdd pfet w=5.04 l=0.15 fingers=12
xen_p2_ls%ID% en_b_ls%ID% sn_ls%ID% vdd vdd pfet w=5.04 l=0.15 fingers=12
xmen_ls%ID% vdd en_b_ls%ID% vdd vdd pfet w=42.84 l=0.15 fingers=102
cwire_ls%ID% en_b_ls%ID% 0 7.75f
xpre_rf%ID% sn_rf%ID% vdd vdd vdd pfet w=0.42 l=0.15
xsns_rf%ID% sn_rf%ID% ml_fast 0 0 nfet w=%N% l=0.15 fingers=%NF%
xkeep_rf%ID% sn_rf%ID% int_rf%ID% vdd vdd pfet w=0.42 l=%K%
xinv_n_rf%ID% int_rf%ID% sn_rf%ID% 0 0 nfet w=0.42 l=0.15
xinv_p_rf%ID% int_rf%ID% sn_rf%ID% vdd vdd pfet w=0.84 l=0.15 fingers=2
xnand_n1_rf%ID% nand_rf%ID% int_rf%ID% stack_rf%ID% 0 nfet w=0.84 l=0.15 fingers=2
xnand_n2_rf%ID% stack_rf%ID% pg_en 0 0 nfet w=0.84 l=0.15 fingers=2
xnand_p1_rf%ID% nand_rf%ID% int_rf%ID% vdd vdd pfet w=0.84 l=0.15 fingers=2
xnand_p2_rf%ID% nand_rf%ID% pg_en vdd vdd pfet w=0.84 l=0.15 fingers=2
xout_n_rf%ID% mlso_rf%ID% nand_rf%ID% 0 0 nfet w=0.84 l=0.15 fingers=2
xout_p_rf%ID% mlso_rf%ID% nand_rf%ID% vdd vdd pfet w=1.68 l=0.15 fingers=4
cload_rf%ID% mlso_rf%ID% 0 25f
.ic v(sn_rf%ID%)={vdd}
xmen_rf%ID% vdd sn_rf%ID% vdd vdd pfet w=2.52 l=0.15 fingers=6
xpre_lf%ID% sn_lf%ID% vdd vdd vdd pfet w=0.42 l=0.15
xsns_lf%ID% sn_lf%ID% ml_fast 0 0 nfet w=%N% l=0.15 fingers=%NF%
xkeep_lf%ID% sn_lf%ID% int_lf%ID% vdd vdd pfet w=0.42 l=%K%
xinv_n_lf%ID% int_lf%ID% sn_lf%ID% 0 0 nfet w=0.42 l=0.15
xinv_p_lf%ID% int_lf%ID% sn_lf%ID% vdd vdd pfet w=0.84 l=0.15 fingers=2
xnand_n1_lf%ID% nand_lf%ID% int_lf%ID% stack_lf%ID% 0 nfet w=0.84 l=0.15 fingers=2
xnand_n2_lf%ID% stack_lf%ID% pg_en 0 0 nfet w=0.84 l=0.15 fingers=2
xnand_p1_lf%ID% nand_lf%ID% int_lf%ID% vdd vdd pfet w=0.84 l=0.15 fingers=2
xnand_p2_lf%ID% nand_lf%ID% pg_en vdd vdd pfet w=0.84 l=0.15 fingers=2
xout_n_lf%ID% mlso_lf%ID% nand_lf%ID% 0 0 nfet w=0.84 l=0.15 fingers=2
xout_p_lf%ID% mlso_lf%ID% nand_lf%ID% vdd vdd pfet w=1.68 l=0.15 fingers=4
cload_lf%ID% mlso_lf%ID% 0 25f
.ic v(sn_lf%ID%)={vdd}
xen_n1_lf%ID% en_b_lf%ID% vdd en_x_lf%ID% 0 nfet w=5.04 l=0.15 fingers=12
xen_n2_lf%ID% en_x_lf%ID% sn_lf%ID% 0 0 nfet w=5.04 l=0.15 fingers=12
xen_p1_lf%ID% en_b_lf%ID% vdd vdd vdd pfet w=5.04 l=0.15 fingers=12
xen_p2_lf%ID% en_b_lf%ID% sn_lf%ID% vdd vdd pfet w=5.04 l=0.15 fingers=12
xmen_lf%ID% vdd en_b_lf%ID% vdd vdd pfet w=42.84 l=0.15 fingers=102
cwire_lf%ID% en_b_lf%ID% 0 7.75f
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
* the MLOFF chain: the replica's SN at half of vdd, and EN_B at half of vdd
meas tran sn_rs%ID% when v(sn_rs%ID%)=$&half fall=1
meas tran sn_rf%ID% when v(sn_rf%ID%)=$&half fall=1
meas tran en_b_ls%ID% when v(en_b_ls%ID%)=$&half rise=1
meas tran en_b_lf%ID% when v(en_b_lf%ID%)=$&half rise=1
let tsnr_s%ID% = (sn_rs%ID% - t_start - %TRIP%/slow)*1e12
let tsnr_f%ID% = (sn_rf%ID% - t_start - %TRIP%/fast)*1e12
let tenl_s%ID% = (en_b_ls%ID% - t_start - %TRIP%/slow)*1e12
let tenl_f%ID% = (en_b_lf%ID% - t_start - %TRIP%/fast)*1e12
echo "tsnr_ps@%N%_%K%@0.4 = $&tsnr_s%ID%"
echo "tenl_ps@%N%_%K%@0.4 = $&tenl_s%ID%"
echo "tsnr_ps@%N%_%K%@1.2 = $&tsnr_f%ID%"
echo "tenl_ps@%N%_%K%@1.2 = $&tenl_f%ID%"
*%end
.endc

.end
