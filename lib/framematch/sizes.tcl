# Device sizes of the frame-match cells, in um. Read by the layout generators
# (Magic), by xschem when it netlists the schematics, and by the tests.

namespace eval fm {
    variable size
    array set size {
        latch_pu_w   0.42
        latch_pu_l   0.15
        latch_pd_w   0.42
        latch_pd_l   0.15
        latch_pg_w   0.42
        latch_pg_l   0.15
        stack_sl_w   0.42
        stack_sl_l   0.15
        stack_d_w    0.42
        stack_d_l    0.15
    }
}
