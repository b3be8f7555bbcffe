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
        diode            2
        leg_nr           2
        leg_na           4
        md               2
        boost            16
        core_n_w         0.84
        core_n_l         0.5
        switch_w         2.0
        switch_l         0.15
        switch_fingers   4
        gate_switch_w    0.42
        clamp_w          1.0
        clamp_l          0.15
        clamp_fingers    2
        pullup_diode_w   0.42
        pullup_diode_l   1.0
        pullup_w         0.42
        pullup_l         20
        release_w        0.84
        release_l        0.15
        kick_w           0.42
        kick_l           1.0
        cap_w            5.0
        cap_l            5.0
        cap_fingers      4
        small_cap_w      2.0
        small_cap_l      2.0
        logic_n_w        0.42
        logic_p_w        0.84
        logic_l          0.15
        res_segment_l    19.0
        res_segments     2
        rc1_segment_l    3.0
        rc1_segments     1
        rc2_segment_l    8.0
        rc2_segments     2
    }
}

# Sizes of the search-line driver fm_sl_driver, in um. The output devices and
# the equaliser take drv_p_w, drv_n_w and eq_w from sense_sizes.tcl. Wide
# devices are drawn as parallel fingers, but no node of a series stack is
# split between fingers.
namespace eval fm {
    variable driver
    array set driver {
        l            0.15
        inv_n_w      0.42
        inv_p_w      0.42
        kb_n_w       0.84
        kb_p_w       0.84
        eqd_n_w      0.84
        eqd_p_w      1.26
        eql_n_w      0.84
        eql_p_w      1.68
        pu_n_w       0.84
        pu_p_w       0.42
        pd_n_w       0.42
        pd_p_w       0.84
        clamp_w      0.42
    }
}
