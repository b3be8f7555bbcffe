* frame-match figures: gate and drain capacitance per um of width at L 0.15

.param w_test=4 t_start=0.1n t_ramp=10n t_end={t_start + t_ramp + 1n}

vdd vdd 0 {vdd}
vrise rise 0 pwl(0 0 {t_start} 0 {t_start + t_ramp} {vdd})
vfall fall 0 pwl(0 {vdd} {t_start} {vdd} {t_start + t_ramp} 0)

* GATE
vcg_n cg_n_gate rise 0
xcg_n 0 cg_n_gate 0 0 nfet w={w_test} l=0.15
vcg_p cg_p_gate fall 0
xcg_p vdd cg_p_gate vdd vdd pfet w={w_test} l=0.15

* DRAIN
* The charge is read at the gate and body of the off device, so that its
* off current, which flows through the drain, is left out.
vcd_n_gate cd_n_gate 0 0
vcd_n_body cd_n_body 0 0
xcd_n rise cd_n_gate 0 cd_n_body nfet w={w_test} l=0.15
vcd_p_gate cd_p_gate vdd 0
vcd_p_body cd_p_body vdd 0
xcd_p rise cd_p_gate vdd cd_p_body pfet w={w_test} l=0.15

.tran 5p {t_end}

.control
run
let span = v(vdd)[0]
let width = 4
let t_stop = time[length(time) - 1]
meas tran q_cg_n integ i(vcg_n) from=0 to=$&t_stop
meas tran q_cg_p integ i(vcg_p) from=0 to=$&t_stop
meas tran q_cd_n_gate integ i(vcd_n_gate) from=0 to=$&t_stop
meas tran q_cd_n_body integ i(vcd_n_body) from=0 to=$&t_stop
meas tran q_cd_p_gate integ i(vcd_p_gate) from=0 to=$&t_stop
meas tran q_cd_p_body integ i(vcd_p_body) from=0 to=$&t_stop
let cg_n = -q_cg_n/span/width*1e15
let cg_p = q_cg_p/span/width*1e15
let cd_n = (q_cd_n_gate + q_cd_n_body)/span/width*1e15
let cd_p = (q_cd_p_gate + q_cd_p_body)/span/width*1e15
echo "cg_n_ff_um = $&cg_n"
echo "cg_p_ff_um = $&cg_p"
echo "cd_n_ff_um = $&cd_n"
echo "cd_p_ff_um = $&cd_p"
.endc

.end
