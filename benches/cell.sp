* frame-match cell bench: write, hold and compare on fm_tcam_tile

.param vdd=1.8
.param edge=50p
.param t_wl0=0.2n t_wl1=1.6n t_pulse=1n
.param t_row1=1.4n t_hold=2.8n
.param t_cmp=3n t_phase=1.5n t_avg=0.5n
.param t_leak=100n t_leak_avg=10n
.param t_match={t_cmp+2*t_phase+t_leak}
.param t_end={t_match+t_leak}

.options klu

* DEVICE UNDER TEST
xdut wl0 wl1 ml0 ml1 bl1_0 sl1_0 bl1b_0 bl2b_0 sl2_0 bl2_0 bl1_1 sl1_1 bl1b_1 bl2b_1 sl2_1 bl2_1 vdd 0 fm_tcam_tile

* SUPPLY AND MATCHLINES
vvdd vdd 0 {vdd}
vml0 ml0 0 {vdd}
vml1 ml1 0 {vdd}

* WORD LINES
vwl0 wl0 0 pwl(0 0 {t_wl0} 0 {t_wl0+edge} {vdd} {t_wl0+t_pulse} {vdd} {t_wl0+t_pulse+edge} 0)
vwl1 wl1 0 pwl(0 0 {t_wl1} 0 {t_wl1+edge} {vdd} {t_wl1+t_pulse} {vdd} {t_wl1+t_pulse+edge} 0)

* BIT LINES
* Row 0 is written with 1 in column 0 and 0 in column 1, then row 1 with X in both.
* Every bit line is pulled to 0 for the hold and compare phases.
vbl1_0 bl1_0 0 pwl(0 {vdd} {t_row1} {vdd} {t_row1+edge} 0)
vbl1b_0 bl1b_0 0 pwl(0 0 {t_row1} 0 {t_row1+edge} {vdd} {t_hold} {vdd} {t_hold+edge} 0)
vbl2_0 bl2_0 0 0
vbl2b_0 bl2b_0 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+edge} 0)
vbl1_1 bl1_1 0 0
vbl1b_1 bl1b_1 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold+edge} 0)
vbl2_1 bl2_1 0 pwl(0 {vdd} {t_row1} {vdd} {t_row1+edge} 0)
vbl2b_1 bl2b_1 0 pwl(0 0 {t_row1} 0 {t_row1+edge} {vdd} {t_hold} {vdd} {t_hold+edge} 0)

* SEARCH LINES
* Keys per phase (column 0, column 1): 0 0, then 1 1, then 1 0, then both masked.
* The last two phases are long, so that the stacks' inner nodes settle and the
* matchline current read at their ends is leakage, not charging current.
vsl1_0 sl1_0 0 pwl(0 0 {t_cmp+t_phase} 0 {t_cmp+t_phase+edge} {vdd} {t_match} {vdd} {t_match+edge} 0)
vsl2_0 sl2_0 0 pwl(0 0 {t_cmp} 0 {t_cmp+edge} {vdd} {t_cmp+t_phase} {vdd} {t_cmp+t_phase+edge} 0)
vsl1_1 sl1_1 0 pwl(0 0 {t_cmp+t_phase} 0 {t_cmp+t_phase+edge} {vdd} {t_cmp+2*t_phase} {vdd} {t_cmp+2*t_phase+edge} 0)
vsl2_1 sl2_1 0 pwl(0 0 {t_cmp} 0 {t_cmp+edge} {vdd} {t_cmp+t_phase} {vdd} {t_cmp+t_phase+edge} 0
+ {t_cmp+2*t_phase} 0 {t_cmp+2*t_phase+edge} {vdd} {t_match} {vdd} {t_match+edge} 0)

* STARTING DATA
* Each cell starts opposite to what is written, so that every write flips a node.
.ic v(xdut.xr0c0.d1)=0 v(xdut.xr0c0.d1b)={vdd} v(xdut.xr0c0.d2)={vdd} v(xdut.xr0c0.d2b)=0
.ic v(xdut.xr0c1.d1)={vdd} v(xdut.xr0c1.d1b)=0 v(xdut.xr0c1.d2)=0 v(xdut.xr0c1.d2b)={vdd}
.ic v(xdut.xr1c0.d1)={vdd} v(xdut.xr1c0.d1b)=0 v(xdut.xr1c0.d2)=0 v(xdut.xr1c0.d2b)={vdd}
.ic v(xdut.xr1c1.d1)=0 v(xdut.xr1c1.d1b)={vdd} v(xdut.xr1c1.d2)={vdd} v(xdut.xr1c1.d2b)=0

.tran 10p {t_end} 0 20p

* WRITE TIMES
.meas tran write1_d1 trig v(wl0) val={vdd/2} rise=1 targ v(xdut.xr0c0.d1) val={vdd/2} rise=1
.meas tran write1_d2 trig v(wl0) val={vdd/2} rise=1 targ v(xdut.xr0c0.d2) val={vdd/2} fall=1
.meas tran write0_d1 trig v(wl0) val={vdd/2} rise=1 targ v(xdut.xr0c1.d1) val={vdd/2} fall=1
.meas tran write0_d2 trig v(wl0) val={vdd/2} rise=1 targ v(xdut.xr0c1.d2) val={vdd/2} rise=1
.meas tran writex_d1 trig v(wl1) val={vdd/2} rise=1 targ v(xdut.xr1c0.d1) val={vdd/2} fall=1
.meas tran writex_d2 trig v(wl1) val={vdd/2} rise=1 targ v(xdut.xr1c1.d2) val={vdd/2} fall=1
.meas tran t_write1_ps param='max(write1_d1, write1_d2)*1e12'
.meas tran t_write0_ps param='max(write0_d1, write0_d2)*1e12'
.meas tran t_writex_ps param='max(writex_d1, writex_d2)*1e12'

* MATCHLINE CURRENTS
* Each figure is the mean over the last t_avg (mismatch) or t_leak_avg (leakage) of its
* phase. Leakage is given per cell,
* because both cells of the row are in the same case.
.meas tran ml0_key00 avg i(vml0) from={t_cmp+t_phase-t_avg} to={t_cmp+t_phase}
.meas tran ml0_key11 avg i(vml0) from={t_cmp+2*t_phase-t_avg} to={t_cmp+2*t_phase}
.meas tran ml0_key10 avg i(vml0) from={t_match-t_leak_avg} to={t_match}
.meas tran ml1_key10 avg i(vml1) from={t_match-t_leak_avg} to={t_match}
.meas tran ml0_masked avg i(vml0) from={t_end-t_leak_avg} to={t_end}
.meas tran i_mis1_ua param='-ml0_key00*1e6'
.meas tran i_mis0_ua param='-ml0_key11*1e6'
.meas tran i_leak_match_na param='-ml0_key10/2*1e9'
.meas tran i_leak_x_na param='-ml1_key10/2*1e9'
.meas tran i_leak_mask_na param='-ml0_masked/2*1e9'

* DATA HELD
* Each latch half is read at the end as the difference of its two nodes, signed so that
* the written value is positive.
.meas tran r0c0_1 find par('v(xdut.xr0c0.d1)-v(xdut.xr0c0.d1b)') at={t_end-t_avg/10}
.meas tran r0c0_2 find par('v(xdut.xr0c0.d2b)-v(xdut.xr0c0.d2)') at={t_end-t_avg/10}
.meas tran r0c1_1 find par('v(xdut.xr0c1.d1b)-v(xdut.xr0c1.d1)') at={t_end-t_avg/10}
.meas tran r0c1_2 find par('v(xdut.xr0c1.d2)-v(xdut.xr0c1.d2b)') at={t_end-t_avg/10}
.meas tran r1c0_1 find par('v(xdut.xr1c0.d1b)-v(xdut.xr1c0.d1)') at={t_end-t_avg/10}
.meas tran r1c0_2 find par('v(xdut.xr1c0.d2b)-v(xdut.xr1c0.d2)') at={t_end-t_avg/10}
.meas tran r1c1_1 find par('v(xdut.xr1c1.d1b)-v(xdut.xr1c1.d1)') at={t_end-t_avg/10}
.meas tran r1c1_2 find par('v(xdut.xr1c1.d2b)-v(xdut.xr1c1.d2)') at={t_end-t_avg/10}
.meas tran v_hold_min_mv param='min(min(min(r0c0_1, r0c0_2), min(r0c1_1, r0c1_2)), min(min(r1c0_1, r1c0_2), min(r1c1_1, r1c1_2)))*1e3'
.meas tran held param='v_hold_min_mv > 900*vdd ? 1 : 0'

.end
