* The VBP load that the rest of the macro puts on a word: 15 other words'
* sense amplifiers and the replica's four, each with the drawn 20 source legs and
* MEN on VBP, switching with MLEN into matchline loads. C_ML (47 fF) is the
* 16 cells' share of a matchline. Odd words have a single mismatch, two
* series stack nfets with their gates on the always-on rail.

* REPLICA
* Four amplifiers on one matched line stand for the replica: the 80 legs that
* tools/size_ml.tcl gives it, of the 402 on VBP, with four MEN where the
* drawn replica has one.
xreplica1 ml_replica mlrst mlrst_b en_b vbp pg_en dmlso vddp vdd_rail 0 fm_ml_sense
xreplica2 ml_replica mlrst mlrst_b en_b vbp pg_en dmlso_2 vddp vdd_rail 0 fm_ml_sense
xreplica3 ml_replica mlrst mlrst_b en_b vbp pg_en dmlso_3 vddp vdd_rail 0 fm_ml_sense
xreplica4 ml_replica mlrst mlrst_b en_b vbp pg_en dmlso_4 vddp vdd_rail 0 fm_ml_sense
cml_replica ml_replica 0 47f
cdmlso dmlso 0 25f

* OTHER WORDS
xother1 ml_other1 mlrst mlrst_b en_b vbp pg_en mlso_other1 vddp vdd_rail 0 fm_ml_sense
cml_other1 ml_other1 0 47f
xstack_other1a ml_other1 vdd_rail stack_other1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_other1b stack_other1 vdd_rail 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xother2 ml_other2 mlrst mlrst_b en_b vbp pg_en mlso_other2 vddp vdd_rail 0 fm_ml_sense
cml_other2 ml_other2 0 47f
xother3 ml_other3 mlrst mlrst_b en_b vbp pg_en mlso_other3 vddp vdd_rail 0 fm_ml_sense
cml_other3 ml_other3 0 47f
xstack_other3a ml_other3 vdd_rail stack_other3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_other3b stack_other3 vdd_rail 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xother4 ml_other4 mlrst mlrst_b en_b vbp pg_en mlso_other4 vddp vdd_rail 0 fm_ml_sense
cml_other4 ml_other4 0 47f
xother5 ml_other5 mlrst mlrst_b en_b vbp pg_en mlso_other5 vddp vdd_rail 0 fm_ml_sense
cml_other5 ml_other5 0 47f
xstack_other5a ml_other5 vdd_rail stack_other5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_other5b stack_other5 vdd_rail 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xother6 ml_other6 mlrst mlrst_b en_b vbp pg_en mlso_other6 vddp vdd_rail 0 fm_ml_sense
cml_other6 ml_other6 0 47f
xother7 ml_other7 mlrst mlrst_b en_b vbp pg_en mlso_other7 vddp vdd_rail 0 fm_ml_sense
cml_other7 ml_other7 0 47f
xstack_other7a ml_other7 vdd_rail stack_other7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_other7b stack_other7 vdd_rail 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xother8 ml_other8 mlrst mlrst_b en_b vbp pg_en mlso_other8 vddp vdd_rail 0 fm_ml_sense
cml_other8 ml_other8 0 47f
xother9 ml_other9 mlrst mlrst_b en_b vbp pg_en mlso_other9 vddp vdd_rail 0 fm_ml_sense
cml_other9 ml_other9 0 47f
xstack_other9a ml_other9 vdd_rail stack_other9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_other9b stack_other9 vdd_rail 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xother10 ml_other10 mlrst mlrst_b en_b vbp pg_en mlso_other10 vddp vdd_rail 0 fm_ml_sense
cml_other10 ml_other10 0 47f
xother11 ml_other11 mlrst mlrst_b en_b vbp pg_en mlso_other11 vddp vdd_rail 0 fm_ml_sense
cml_other11 ml_other11 0 47f
xstack_other11a ml_other11 vdd_rail stack_other11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_other11b stack_other11 vdd_rail 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xother12 ml_other12 mlrst mlrst_b en_b vbp pg_en mlso_other12 vddp vdd_rail 0 fm_ml_sense
cml_other12 ml_other12 0 47f
xother13 ml_other13 mlrst mlrst_b en_b vbp pg_en mlso_other13 vddp vdd_rail 0 fm_ml_sense
cml_other13 ml_other13 0 47f
xstack_other13a ml_other13 vdd_rail stack_other13 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_other13b stack_other13 vdd_rail 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xother14 ml_other14 mlrst mlrst_b en_b vbp pg_en mlso_other14 vddp vdd_rail 0 fm_ml_sense
cml_other14 ml_other14 0 47f
xother15 ml_other15 mlrst mlrst_b en_b vbp pg_en mlso_other15 vddp vdd_rail 0 fm_ml_sense
cml_other15 ml_other15 0 47f
xstack_other15a ml_other15 vdd_rail stack_other15 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack_other15b stack_other15 vdd_rail 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
