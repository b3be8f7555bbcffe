* frame-match figures: one mismatch sample of the source legs and the sense trips

vdd vdd 0 {vdd}

* SOURCE LEGS
* Two unit legs on one VBP: their difference leaves out the reference's own
* mismatch, which every word and the replica share.
xref1 vbp vbp vdd vdd pfet w=0.84 l=1
xref2 vbp vbp vdd vdd pfet w=0.84 l=1
xres vbp 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=%RES_L%
va vdd a_source 0
xa a_drain vbp a_source vdd pfet w=0.84 l=1
va_drain a_drain 0 {vdd-0.9}
vb vdd b_source 0
xb b_drain vbp b_source vdd pfet w=0.84 l=1
vb_drain b_drain 0 {vdd-0.9}

* SENSE CANDIDATES
vml ml 0 0
*%each candidate
xsns_%ID% sn_%ID% ml 0 0 nfet w=%N% l=0.15 fingers=%NF%
xkeep_%ID% sn_%ID% 0 vdd vdd pfet w=0.42 l=%K%
*%end

.control
op
let ia = i(va)*1e6
let ib = i(vb)*1e6
echo "ileg_a_ua = $&ia"
echo "ileg_b_ua = $&ib"
dc vml 0 $&v(vdd) 1m
let level = 0.9*v(vdd)[0]
*%each candidate
meas dc trip_%ID% find v(ml) when v(sn_%ID%)=$&level fall=1
echo "trip_v@%N%_%K% = $&trip_%ID%"
*%end
.endc

.end
