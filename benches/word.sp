* frame-match word bench: one matched search and two 1-bit mismatches on fm_word

.param edge=50p
.param t_rst=1.5n t_win=4n t_key=0.2n
.param t_s1={t_rst}
.param t_s2={t_s1+t_win+t_rst}
.param t_s3={t_s2+t_win+t_rst}
.param t_end={t_s3+t_win+0.5n}
.param t_key2={t_s2-t_rst+t_key}
.param t_key3={t_s3-t_rst+t_key}

.options klu noopiter

* DEVICE UNDER TEST
* Column wires per bit: BL1 SL1 BL1B BL2B SL2 BL2. Bit 0 is next to the sense amplifier.
xdut 0 ml mlrst mlrst_b en_b vbp vdd_rail mlso
+ 0 sl1_0 0 0 sl2_0 0  0 sl1_1 0 0 sl2_1 0  0 sl1_2 0 0 sl2_2 0  0 sl1_3 0 0 sl2_3 0
+ 0 sl1_4 0 0 sl2_4 0  0 sl1_5 0 0 sl2_5 0  0 sl1_6 0 0 sl2_6 0  0 sl1_7 0 0 sl2_7 0
+ 0 sl1_8 0 0 sl2_8 0  0 sl1_9 0 0 sl2_9 0  0 sl1_10 0 0 sl2_10 0  0 sl1_11 0 0 sl2_11 0
+ 0 sl1_12 0 0 sl2_12 0  0 sl1_13 0 0 sl2_13 0  0 sl1_14 0 0 sl2_14 0  0 sl1_15 0 0 sl2_15 0
+ vddp_word vdd_rail 0 fm_word
cload mlso 0 25f
vvddp_word vddp vddp_word 0

* SUPPLIES
* The always-on rail is not called vdd. On a subcircuit call of about 100 nodes or more,
* ngspice-45 turns a node named like a parameter into "{vdd}" inside the subcircuit,
* which leaves every device on it floating.
vvdd vdd_rail 0 {vdd}
vvddp vddp 0 {vdd}

* BIAS AND THE REST OF THE ARRAY
* VBP comes from fm_bias, awake from the start, and carries the legs and
* enables of the other 15 words and the replica, which switch with this word.
* NR and NA start from a guess, because the kit's xhigh_po model admits a
* false operating point with NR near 5 V.
vpg_en pg_en 0 {vdd}
xbias vbp pg_en vddp vdd_rail 0 fm_bias
.nodeset v(xbias.nr)=0.7 v(xbias.na)=0.7
.include $ROOT/benches/array_load.spi

* SEARCH CONTROL
* MLRST and EN_B move together, and EN_B stays low for t_win in each search.
vmlrst mlrst 0 pulse({vdd} 0 {t_s1} {edge} {edge} {t_win-edge} {t_win+t_rst})
vmlrst_b mlrst_b 0 pulse(0 {vdd} {t_s1} {edge} {edge} {t_win-edge} {t_win+t_rst})
ven_b en_b 0 pulse({vdd} 0 {t_s1} {edge} {edge} {t_win-edge} {t_win+t_rst})

* STORED WORD
* bit    0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
* stored 1 0 X 1 0 X 1 0 X 1 0  X  1  0  X  0
.ic v(xdut.xb0.d1)={vdd} v(xdut.xb0.d1b)=0 v(xdut.xb0.d2)=0 v(xdut.xb0.d2b)={vdd}
.ic v(xdut.xb1.d1)=0 v(xdut.xb1.d1b)={vdd} v(xdut.xb1.d2)={vdd} v(xdut.xb1.d2b)=0
.ic v(xdut.xb2.d1)=0 v(xdut.xb2.d1b)={vdd} v(xdut.xb2.d2)=0 v(xdut.xb2.d2b)={vdd}
.ic v(xdut.xb3.d1)={vdd} v(xdut.xb3.d1b)=0 v(xdut.xb3.d2)=0 v(xdut.xb3.d2b)={vdd}
.ic v(xdut.xb4.d1)=0 v(xdut.xb4.d1b)={vdd} v(xdut.xb4.d2)={vdd} v(xdut.xb4.d2b)=0
.ic v(xdut.xb5.d1)=0 v(xdut.xb5.d1b)={vdd} v(xdut.xb5.d2)=0 v(xdut.xb5.d2b)={vdd}
.ic v(xdut.xb6.d1)={vdd} v(xdut.xb6.d1b)=0 v(xdut.xb6.d2)=0 v(xdut.xb6.d2b)={vdd}
.ic v(xdut.xb7.d1)=0 v(xdut.xb7.d1b)={vdd} v(xdut.xb7.d2)={vdd} v(xdut.xb7.d2b)=0
.ic v(xdut.xb8.d1)=0 v(xdut.xb8.d1b)={vdd} v(xdut.xb8.d2)=0 v(xdut.xb8.d2b)={vdd}
.ic v(xdut.xb9.d1)={vdd} v(xdut.xb9.d1b)=0 v(xdut.xb9.d2)=0 v(xdut.xb9.d2b)={vdd}
.ic v(xdut.xb10.d1)=0 v(xdut.xb10.d1b)={vdd} v(xdut.xb10.d2)={vdd} v(xdut.xb10.d2b)=0
.ic v(xdut.xb11.d1)=0 v(xdut.xb11.d1b)={vdd} v(xdut.xb11.d2)=0 v(xdut.xb11.d2b)={vdd}
.ic v(xdut.xb12.d1)={vdd} v(xdut.xb12.d1b)=0 v(xdut.xb12.d2)=0 v(xdut.xb12.d2b)={vdd}
.ic v(xdut.xb13.d1)=0 v(xdut.xb13.d1b)={vdd} v(xdut.xb13.d2)={vdd} v(xdut.xb13.d2b)=0
.ic v(xdut.xb14.d1)=0 v(xdut.xb14.d1b)={vdd} v(xdut.xb14.d2)=0 v(xdut.xb14.d2b)={vdd}
.ic v(xdut.xb15.d1)=0 v(xdut.xb15.d1b)={vdd} v(xdut.xb15.d2)={vdd} v(xdut.xb15.d2b)=0

* SEARCH KEYS
* bit      0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
* search 1 1 0 1 1 0 0 1 0 1 1 0  0  1  0  1  0   matches, every column driven
* search 2 0 0 1 1 0 0 M M 1 1 0  0  1  0  1  0   mismatch at bit 0 (stack B)
* search 3 1 0 1 1 0 0 1 0 1 1 0  0  M  M  1  1   mismatch at bit 15 (stack A)
* SL1 = K and not M, SL2 = not K and not M. Each key is applied t_key after MLRST rises.
vsl1_0 sl1_0 0 pwl(0 {vdd} {t_key2} {vdd} {t_key2+edge} 0 {t_key3} 0 {t_key3+edge} {vdd})
vsl2_0 sl2_0 0 pwl(0 0 {t_key2} 0 {t_key2+edge} {vdd} {t_key3} {vdd} {t_key3+edge} 0)
vsl1_1 sl1_1 0 0
vsl2_1 sl2_1 0 {vdd}
vsl1_2 sl1_2 0 {vdd}
vsl2_2 sl2_2 0 0
vsl1_3 sl1_3 0 {vdd}
vsl2_3 sl2_3 0 0
vsl1_4 sl1_4 0 0
vsl2_4 sl2_4 0 {vdd}
vsl1_5 sl1_5 0 0
vsl2_5 sl2_5 0 {vdd}
vsl1_6 sl1_6 0 pwl(0 {vdd} {t_key2} {vdd} {t_key2+edge} 0 {t_key3} 0 {t_key3+edge} {vdd})
vsl2_6 sl2_6 0 0
vsl1_7 sl1_7 0 0
vsl2_7 sl2_7 0 pwl(0 {vdd} {t_key2} {vdd} {t_key2+edge} 0 {t_key3} 0 {t_key3+edge} {vdd})
vsl1_8 sl1_8 0 {vdd}
vsl2_8 sl2_8 0 0
vsl1_9 sl1_9 0 {vdd}
vsl2_9 sl2_9 0 0
vsl1_10 sl1_10 0 0
vsl2_10 sl2_10 0 {vdd}
vsl1_11 sl1_11 0 0
vsl2_11 sl2_11 0 {vdd}
vsl1_12 sl1_12 0 pwl(0 {vdd} {t_key3} {vdd} {t_key3+edge} 0)
vsl2_12 sl2_12 0 0
vsl1_13 sl1_13 0 0
vsl2_13 sl2_13 0 pwl(0 {vdd} {t_key3} {vdd} {t_key3+edge} 0)
vsl1_14 sl1_14 0 {vdd}
vsl2_14 sl2_14 0 0
vsl1_15 sl1_15 0 pwl(0 0 {t_key3} 0 {t_key3+edge} {vdd})
vsl2_15 sl2_15 0 pwl(0 {vdd} {t_key3} {vdd} {t_key3+edge} 0)

.tran 10p {t_end} 0 25p

* MATCHED SEARCH
* The trip is read where SN has fallen 10% below its precharge, not at the MLSO edge.
.meas tran en_fall1 when v(en_b)={vdd/2} fall=1
.meas tran sn_fall1 when v(xdut.xsense.sn)={0.9*vdd} fall=1
.meas tran trip_v find v(ml) when v(xdut.xsense.sn)={0.9*vdd} fall=1
.meas tran mlrst_fall1 when v(mlrst)={vdd/2} fall=1
.meas tran mlso_rise1 when v(mlso)={vdd/2} rise=1
.meas tran t_ml_ns param='(sn_fall1-en_fall1)*1e9'
.meas tran trip_mv param='trip_v*1e3'
.meas tran t_search_ns param='(mlso_rise1-mlrst_fall1)*1e9'

* REPLICA LEAD
* The replica of benches/array_load.spi, four amplifiers on one matched line
* with four times this word's legs, trips before this word on the matched search.
.meas tran rep_fall1 when v(xreplica1.sn)={0.9*vdd} fall=1
.meas tran lead_ps param='(sn_fall1-rep_fall1)*1e12'
* OUTPUT RESET
* MLSO must be low again before the next search; t_rst leaves room for the slowest corner.
.meas tran mlrst_rise1 when v(mlrst)={vdd/2} rise=1
.meas tran mlso_low1 when v(mlso)={0.1*vdd} fall=1
.meas tran t_mlso_reset_ns param='(mlso_low1-mlrst_rise1)*1e9'

* MISMATCHED SEARCHES
.meas tran v1mm_near max v(ml) from={t_s2} to={t_s2+t_win+edge}
.meas tran v1mm_far max v(ml) from={t_s3} to={t_s3+t_win+edge}
.meas tran v1mm_near_mv param='v1mm_near*1e3'
.meas tran v1mm_far_mv param='v1mm_far*1e3'
.meas tran margin_mv param='trip_mv-max(v1mm_near_mv, v1mm_far_mv)'

* SOURCE CURRENT AND VBP
* I_ML is the rise of the word's VDDP current over its value before the first search,
* averaged over the last ns of the bit-0 mismatch, and vds_src_mv is what MEN leaves to
* the source legs then. EN_B falling kicks VBP down through every leg of the array.
.meas tran i_vddp_idle avg i(vvddp_word) from={t_s1-0.2n} to={t_s1}
.meas tran i_vddp_near avg i(vvddp_word) from={t_s2+t_win-1n} to={t_s2+t_win}
.meas tran i_ml_ua param='(i_vddp_near-i_vddp_idle)*1e6'
.meas tran vbp_idle find v(vbp) at={t_s1}
.meas tran vbp_low min v(vbp) from={t_s1} to={t_s1+t_win}
.meas tran vbp_drop_mv param='(vbp_idle-vbp_low)*1e3'
.meas tran src_near avg v(xdut.xsense.src) from={t_s2+t_win-1n} to={t_s2+t_win}
.meas tran vds_src_mv param='(vdd-src_near)*1e3'

* HEADROOM AT THE TRIP
* What MEN leaves to the source legs when SN falls through 90% on the matched search.
.meas tran src_trip find v(xdut.xsense.src) when v(xdut.xsense.sn)={0.9*vdd} fall=1
.meas tran vds_trip_mv param='(vdd-src_trip)*1e3'

* SATURATION VOLTAGE OF THE LEGS
* A leg outside the word, of the legs' size in lib/framematch/sense_sizes.tcl,
* on the same VBP and VDDP, with its drain held by a copy of SRC, the drain of
* the word's legs, reports the kit model's saturation voltage at the trip.
xsat_leg sat_d vbp vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bsat_d sat_d 0 v=v(xdut.xsense.src)
.save all @m.xsat_leg.msky130_fd_pr__pfet_01v8[vdsat]
.meas tran vdsat_trip find @m.xsat_leg.msky130_fd_pr__pfet_01v8[vdsat] when v(xdut.xsense.sn)={0.9*vdd} fall=1
.meas tran vdsat_trip_mv param='abs(vdsat_trip)*1e3'
.meas tran sat_margin_mv param='vds_trip_mv-vdsat_trip_mv'

* OUTPUTS
.meas tran mlso_match max v(mlso) from={t_s1} to={t_s1+t_win+edge}
.meas tran mlso_near max v(mlso) from={t_s2} to={t_s2+t_win+edge}
.meas tran mlso_far max v(mlso) from={t_s3} to={t_s3+t_win+edge}
.meas tran match_ok param='(mlso_match > 0.9*vdd ? 1 : 0)*(mlso_near < 0.1*vdd ? 1 : 0)*(mlso_far < 0.1*vdd ? 1 : 0)'

.end
