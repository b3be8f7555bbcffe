* frame-match figures: bias reference branch and one source leg

* The resistor length is chosen for about 4 uA at tt_nom and held at every corner.
.param res_l=%RES_L%

vdd vdd 0 {vdd}

* REFERENCE BRANCH
vref vdd ref_source 0
xref1 vbp vbp ref_source vdd pfet w=0.84 l=1
xref2 vbp vbp ref_source vdd pfet w=0.84 l=1
xres vbp 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={res_l}

* SOURCE LEGS
vleg vdd leg_source 0
xleg leg_drain vbp leg_source vdd pfet w=0.84 l=1
vleg_drain leg_drain 0 {vdd-0.9}
vleg_lo vdd leg_lo_source 0
xleg_lo leg_lo_drain vbp leg_lo_source vdd pfet w=0.84 l=1
vleg_lo_drain leg_lo_drain 0 {vdd-1.2}

.op

.control
run
let iref = i(vref)*1e6
let vbp_v = v(vbp)
let ileg = i(vleg)*1e6
let ileg_lo = i(vleg_lo)*1e6
echo "iref_ua = $&iref"
echo "vbp_v = $&vbp_v"
echo "ileg_ua = $&ileg"
echo "ileg_lo_ua = $&ileg_lo"
.endc

.end
