* The VBP load that the rest of the macro puts on the replica bench: the 14
* data words that the bench does not draw, each a sense amplifier with the
* drawn 20 source legs and MEN on VBP, switching with EN_B into a matchline
* load. C_ML (47 fF) is the 16 cells' share of a matchline. Odd words have a
* single mismatch, two series stack nfets with their gates on the always-on
* rail. The replica, the delay line and two data words are drawn in the bench.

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
