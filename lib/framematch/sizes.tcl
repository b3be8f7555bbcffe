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

# Sizes of the bias reference fm_bias, in um, and finger counts (even, because
# every device is a finger row whose fingers share drains in pairs).
namespace eval fm {
    variable bias
    array set bias {
        core_diode       2
        core_nr          2
        core_na          2
        out_diode        2
        boost            8
        sink_w           2.0
        sink_l           1.0
        sink_na          2
        sink_vbp         2
        mn2_w            1.0
        mn2_l            1.0
        mn2_fingers      2
        switch_w         1.0
        switch_l         0.15
        switch_fingers   2
        clamp_w          1.0
        clamp_l          0.15
        clamp_fingers    4
        start_w          0.42
        start_l          1.0
        start_fingers    2
        weak_w           0.42
        weak_l           20
        cap_w            5.0
        cap_l            5.0
        cap_fingers      8
        delay_cap_w      2.0
        delay_cap_l      2.0
        logic_n_w        0.42
        logic_p_w        0.84
        logic_l          0.15
        res_segment_l    18.0
        res_segments     3
        rc1_segment_l    20.0
        rc1_segments     1
        rc2_segment_l    18.75
        rc2_segments     4
    }
}
