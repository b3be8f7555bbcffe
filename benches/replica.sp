* frame-match replica bench: the replica word and the MLOFF chain end two back-to-back searches of two data words

.param edge=50p
.param t_rst=1.5n t_win=3.5n t_key=0.2n
.param t_cycle={t_rst+t_win}
.param t_s1={t_rst}
.param t_s2={t_s1+t_cycle}
.param t_end={t_s2+t_win+0.5n}
.param t_key2={t_s2-t_rst+t_key}

.options klu noopiter

* DATA WORDS
* Column wires per bit: BL1 SL1 BL1B BL2B SL2 BL2. Bit 0 is next to the sense amplifier.
* Word 1 and word 2 share every search line, as two rows of the array do.
xw1 0 ml_w1 mlrst mlrst_b en_b vbp vdd_rail mlso_w1
+ 0 sl1_0 0 0 sl2_0 0  0 sl1_1 0 0 sl2_1 0  0 sl1_2 0 0 sl2_2 0  0 sl1_3 0 0 sl2_3 0
+ 0 sl1_4 0 0 sl2_4 0  0 sl1_5 0 0 sl2_5 0  0 sl1_6 0 0 sl2_6 0  0 sl1_7 0 0 sl2_7 0
+ 0 sl1_8 0 0 sl2_8 0  0 sl1_9 0 0 sl2_9 0  0 sl1_10 0 0 sl2_10 0  0 sl1_11 0 0 sl2_11 0
+ 0 sl1_12 0 0 sl2_12 0  0 sl1_13 0 0 sl2_13 0  0 sl1_14 0 0 sl2_14 0  0 sl1_15 0 0 sl2_15 0
+ vddp vdd_rail 0 fm_word
xw2 0 ml_w2 mlrst mlrst_b en_b vbp vdd_rail mlso_w2
+ 0 sl1_0 0 0 sl2_0 0  0 sl1_1 0 0 sl2_1 0  0 sl1_2 0 0 sl2_2 0  0 sl1_3 0 0 sl2_3 0
+ 0 sl1_4 0 0 sl2_4 0  0 sl1_5 0 0 sl2_5 0  0 sl1_6 0 0 sl2_6 0  0 sl1_7 0 0 sl2_7 0
+ 0 sl1_8 0 0 sl2_8 0  0 sl1_9 0 0 sl2_9 0  0 sl1_10 0 0 sl2_10 0  0 sl1_11 0 0 sl2_11 0
+ 0 sl1_12 0 0 sl2_12 0  0 sl1_13 0 0 sl2_13 0  0 sl1_14 0 0 sl2_14 0  0 sl1_15 0 0 sl2_15 0
+ vddp vdd_rail 0 fm_word
cload_w1 mlso_w1 0 25f
cload_w2 mlso_w2 0 25f

* REPLICA AND MLOFF CHAIN
* The replica's sense node DSN turns the delay line's source on, and the
* line's sense node MLOFF_B, through the NAND with MLEN, raises EN_B.
xrep ml_rep mlrst mlrst_b en_b vbp vdd_rail dmlso
+ 0 sl1_0 0 0 sl2_0 0  0 sl1_1 0 0 sl2_1 0  0 sl1_2 0 0 sl2_2 0  0 sl1_3 0 0 sl2_3 0
+ 0 sl1_4 0 0 sl2_4 0  0 sl1_5 0 0 sl2_5 0  0 sl1_6 0 0 sl2_6 0  0 sl1_7 0 0 sl2_7 0
+ 0 sl1_8 0 0 sl2_8 0  0 sl1_9 0 0 sl2_9 0  0 sl1_10 0 0 sl2_10 0  0 sl1_11 0 0 sl2_11 0
+ 0 sl1_12 0 0 sl2_12 0  0 sl1_13 0 0 sl2_13 0  0 sl1_14 0 0 sl2_14 0  0 sl1_15 0 0 sl2_15 0
+ vddp vdd_rail 0 dsn fm_replica_word
cload_rep dmlso 0 25f
xline ml_line mlrst mlrst_b dsn vbp vdd_rail mloff vddp vdd_rail 0 mloff_b fm_mloff_line
xgate mloff_b mlen vddp vdd_rail 0 en_b fm_mloff_gate

* SUPPLIES
* The always-on rail is not called vdd. On a subcircuit call of about 100 nodes or more,
* ngspice-45 turns a node named like a parameter into "{vdd}" inside the subcircuit,
* which leaves every device on it floating.
vvdd vdd_rail 0 {vdd}
vvddp vddp 0 {vdd}

* BIAS AND THE REST OF THE ARRAY
* NR and NA start from a guess, because the kit's xhigh_po model admits a
* false operating point with NR near 5 V.
vpg_en pg_en 0 {vdd}
xbias vbp pg_en vddp vdd_rail 0 fm_bias
.nodeset v(xbias.nr)=0.7 v(xbias.na)=0.7
.include $ROOT/benches/replica_load.spi

* SEARCH CONTROL
* A 5 ns cycle: MLRST high for t_rst, then MLEN high for t_win. MLOFF ends
* the charging inside the window through the gate that drives EN_B.
vmlrst mlrst 0 pulse({vdd} 0 {t_s1} {edge} {edge} {t_win-edge} {t_cycle})
vmlrst_b mlrst_b 0 pulse(0 {vdd} {t_s1} {edge} {edge} {t_win-edge} {t_cycle})
vmlen mlen 0 pulse(0 {vdd} {t_s1} {edge} {edge} {t_win-edge} {t_cycle})

* STORED WORDS
* bit     0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
* word 1  1 0 X 1 0 X 1 0 X 1 0  X  1  0  X  0
* word 2  1 0 X 1 0 X 1 0 X 1 0  X  1  0  X  1
.ic v(xw1.xb0.d1)={vdd} v(xw1.xb0.d1b)=0 v(xw1.xb0.d2)=0 v(xw1.xb0.d2b)={vdd}
.ic v(xw1.xb1.d1)=0 v(xw1.xb1.d1b)={vdd} v(xw1.xb1.d2)={vdd} v(xw1.xb1.d2b)=0
.ic v(xw1.xb2.d1)=0 v(xw1.xb2.d1b)={vdd} v(xw1.xb2.d2)=0 v(xw1.xb2.d2b)={vdd}
.ic v(xw1.xb3.d1)={vdd} v(xw1.xb3.d1b)=0 v(xw1.xb3.d2)=0 v(xw1.xb3.d2b)={vdd}
.ic v(xw1.xb4.d1)=0 v(xw1.xb4.d1b)={vdd} v(xw1.xb4.d2)={vdd} v(xw1.xb4.d2b)=0
.ic v(xw1.xb5.d1)=0 v(xw1.xb5.d1b)={vdd} v(xw1.xb5.d2)=0 v(xw1.xb5.d2b)={vdd}
.ic v(xw1.xb6.d1)={vdd} v(xw1.xb6.d1b)=0 v(xw1.xb6.d2)=0 v(xw1.xb6.d2b)={vdd}
.ic v(xw1.xb7.d1)=0 v(xw1.xb7.d1b)={vdd} v(xw1.xb7.d2)={vdd} v(xw1.xb7.d2b)=0
.ic v(xw1.xb8.d1)=0 v(xw1.xb8.d1b)={vdd} v(xw1.xb8.d2)=0 v(xw1.xb8.d2b)={vdd}
.ic v(xw1.xb9.d1)={vdd} v(xw1.xb9.d1b)=0 v(xw1.xb9.d2)=0 v(xw1.xb9.d2b)={vdd}
.ic v(xw1.xb10.d1)=0 v(xw1.xb10.d1b)={vdd} v(xw1.xb10.d2)={vdd} v(xw1.xb10.d2b)=0
.ic v(xw1.xb11.d1)=0 v(xw1.xb11.d1b)={vdd} v(xw1.xb11.d2)=0 v(xw1.xb11.d2b)={vdd}
.ic v(xw1.xb12.d1)={vdd} v(xw1.xb12.d1b)=0 v(xw1.xb12.d2)=0 v(xw1.xb12.d2b)={vdd}
.ic v(xw1.xb13.d1)=0 v(xw1.xb13.d1b)={vdd} v(xw1.xb13.d2)={vdd} v(xw1.xb13.d2b)=0
.ic v(xw1.xb14.d1)=0 v(xw1.xb14.d1b)={vdd} v(xw1.xb14.d2)=0 v(xw1.xb14.d2b)={vdd}
.ic v(xw1.xb15.d1)=0 v(xw1.xb15.d1b)={vdd} v(xw1.xb15.d2)={vdd} v(xw1.xb15.d2b)=0
.ic v(xw2.xb0.d1)={vdd} v(xw2.xb0.d1b)=0 v(xw2.xb0.d2)=0 v(xw2.xb0.d2b)={vdd}
.ic v(xw2.xb1.d1)=0 v(xw2.xb1.d1b)={vdd} v(xw2.xb1.d2)={vdd} v(xw2.xb1.d2b)=0
.ic v(xw2.xb2.d1)=0 v(xw2.xb2.d1b)={vdd} v(xw2.xb2.d2)=0 v(xw2.xb2.d2b)={vdd}
.ic v(xw2.xb3.d1)={vdd} v(xw2.xb3.d1b)=0 v(xw2.xb3.d2)=0 v(xw2.xb3.d2b)={vdd}
.ic v(xw2.xb4.d1)=0 v(xw2.xb4.d1b)={vdd} v(xw2.xb4.d2)={vdd} v(xw2.xb4.d2b)=0
.ic v(xw2.xb5.d1)=0 v(xw2.xb5.d1b)={vdd} v(xw2.xb5.d2)=0 v(xw2.xb5.d2b)={vdd}
.ic v(xw2.xb6.d1)={vdd} v(xw2.xb6.d1b)=0 v(xw2.xb6.d2)=0 v(xw2.xb6.d2b)={vdd}
.ic v(xw2.xb7.d1)=0 v(xw2.xb7.d1b)={vdd} v(xw2.xb7.d2)={vdd} v(xw2.xb7.d2b)=0
.ic v(xw2.xb8.d1)=0 v(xw2.xb8.d1b)={vdd} v(xw2.xb8.d2)=0 v(xw2.xb8.d2b)={vdd}
.ic v(xw2.xb9.d1)={vdd} v(xw2.xb9.d1b)=0 v(xw2.xb9.d2)=0 v(xw2.xb9.d2b)={vdd}
.ic v(xw2.xb10.d1)=0 v(xw2.xb10.d1b)={vdd} v(xw2.xb10.d2)={vdd} v(xw2.xb10.d2b)=0
.ic v(xw2.xb11.d1)=0 v(xw2.xb11.d1b)={vdd} v(xw2.xb11.d2)=0 v(xw2.xb11.d2b)={vdd}
.ic v(xw2.xb12.d1)={vdd} v(xw2.xb12.d1b)=0 v(xw2.xb12.d2)=0 v(xw2.xb12.d2b)={vdd}
.ic v(xw2.xb13.d1)=0 v(xw2.xb13.d1b)={vdd} v(xw2.xb13.d2)={vdd} v(xw2.xb13.d2b)=0
.ic v(xw2.xb14.d1)=0 v(xw2.xb14.d1b)={vdd} v(xw2.xb14.d2)=0 v(xw2.xb14.d2b)={vdd}
.ic v(xw2.xb15.d1)={vdd} v(xw2.xb15.d1b)=0 v(xw2.xb15.d2)=0 v(xw2.xb15.d2b)={vdd}

* SEARCH KEYS
* bit       0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
* search 1  1 0 1 1 0 0 1 0 1 1 0  0  1  0  1  0   word 1 matches, word 2 misses at bit 15 (stack B)
* search 2  1 0 1 1 0 0 1 0 1 1 0  0  1  0  1  1   word 2 matches, word 1 misses at bit 15 (stack A)
* SL1 = K and not M, SL2 = not K and not M. The key changes t_key after MLRST rises.
vsl1_0 sl1_0 0 {vdd}
vsl2_0 sl2_0 0 0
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
vsl1_6 sl1_6 0 {vdd}
vsl2_6 sl2_6 0 0
vsl1_7 sl1_7 0 0
vsl2_7 sl2_7 0 {vdd}
vsl1_8 sl1_8 0 {vdd}
vsl2_8 sl2_8 0 0
vsl1_9 sl1_9 0 {vdd}
vsl2_9 sl2_9 0 0
vsl1_10 sl1_10 0 0
vsl2_10 sl2_10 0 {vdd}
vsl1_11 sl1_11 0 0
vsl2_11 sl2_11 0 {vdd}
vsl1_12 sl1_12 0 {vdd}
vsl2_12 sl2_12 0 0
vsl1_13 sl1_13 0 0
vsl2_13 sl2_13 0 {vdd}
vsl1_14 sl1_14 0 {vdd}
vsl2_14 sl2_14 0 0
vsl1_15 sl1_15 0 pwl(0 0 {t_key2} 0 {t_key2+edge} {vdd})
vsl2_15 sl2_15 0 pwl(0 {vdd} {t_key2} {vdd} {t_key2+edge} 0)

.tran 10p {t_end} 0 25p

* TRIPS
* A trip is read where SN has fallen 10% below its precharge.
.meas tran en_fall1 when v(en_b)={vdd/2} fall=1
.meas tran en_rise1 when v(en_b)={vdd/2} rise=1
.meas tran en_fall2 when v(en_b)={vdd/2} fall=2
.meas tran en_rise2 when v(en_b)={vdd/2} rise=2
.meas tran rep_trip1 when v(dsn)={0.9*vdd} fall=1
.meas tran rep_trip2 when v(dsn)={0.9*vdd} fall=2
.meas tran line_trip1 when v(mloff_b)={0.9*vdd} fall=1
.meas tran w1_trip1 when v(xw1.xsense.sn)={0.9*vdd} fall=1
.meas tran w2_trip2 when v(xw2.xsense.sn)={0.9*vdd} fall=1
.meas tran trip_v1 find v(ml_w1) when v(xw1.xsense.sn)={0.9*vdd} fall=1
.meas tran trip_v2 find v(ml_w2) when v(xw2.xsense.sn)={0.9*vdd} fall=1

* TIME OVER THE TRIP
* How long the matched line keeps its source after it has tripped, the
* margin that MLOFF leaves against the spread of the words and their trips.
.meas tran t_over1_ps param='(en_rise1-w1_trip1)*1e12'
.meas tran t_over2_ps param='(en_rise2-w2_trip2)*1e12'
.meas tran t_over_ps param='min(t_over1_ps, t_over2_ps)'

* LEAD AND DELAY
* The lead is the matched word's trip after the replica's; the delay runs
* from the replica's trip to EN_B rising, through the line and the gate.
* Its parts, in the first search: the replica's SN from 90% to 50% of vdd,
* on to the line's first 50 mV, the line's charge to its own trip, the
* line's SN from 90% to 50%, and EN_B from there through half of vdd.
.meas tran lead_ps param='(w1_trip1-rep_trip1)*1e12'
.meas tran delay_ps param='(en_rise1-rep_trip1)*1e12'
.meas tran delay_ratio param='delay_ps/lead_ps'
.meas tran rep_half1 when v(dsn)={0.5*vdd} fall=1
.meas tran line_start1 when v(ml_line)=0.05 rise=1
.meas tran line_half1 when v(mloff_b)={0.5*vdd} fall=1
.meas tran step_rep_sn_ps param='(rep_half1-rep_trip1)*1e12'
.meas tran step_line_on_ps param='(line_start1-rep_half1)*1e12'
.meas tran step_line_ps param='(line_trip1-line_start1)*1e12'
.meas tran step_line_sn_ps param='(line_half1-line_trip1)*1e12'
.meas tran step_en_ps param='(en_rise1-line_half1)*1e12'
.meas tran window_ns param='(en_rise1-en_fall1)*1e9'

* MISMATCHED LINES
.meas tran mm_max1 max v(ml_w2) from={t_s1} to={t_s1+t_win}
.meas tran mm_max2 max v(ml_w1) from={t_s2} to={t_s2+t_win}
.meas tran mm_off1 find v(ml_w2) when v(en_b)={vdd/2} rise=1
.meas tran mm_off_mv param='mm_off1*1e3'
.meas tran margin_off_mv param='min(trip_v1-mm_max1, trip_v2-mm_max2)*1e3'

* OUTPUTS
* Each MLSO is read just before MLRST rises; the search time runs from
* MLRST falling to the matched word's MLSO.
.meas tran mlrst_fall1 when v(mlrst)={vdd/2} fall=1
.meas tran mlso_rise1 when v(mlso_w1)={vdd/2} rise=1
.meas tran t_search_ns param='(mlso_rise1-mlrst_fall1)*1e9'
.meas tran w1_end1 find v(mlso_w1) at={t_s1+t_win-0.1n}
.meas tran w2_end1 find v(mlso_w2) at={t_s1+t_win-0.1n}
.meas tran w1_end2 find v(mlso_w1) at={t_s2+t_win-0.1n}
.meas tran w2_end2 find v(mlso_w2) at={t_s2+t_win-0.1n}
.meas tran search_correct param='(w1_end1 > 0.9*vdd ? 1 : 0)*(w2_end1 < 0.1*vdd ? 1 : 0)*(w1_end2 < 0.1*vdd ? 1 : 0)*(w2_end2 > 0.9*vdd ? 1 : 0)'

.end
