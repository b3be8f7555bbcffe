# Kit rules used by the primitives, in um. Via sizes are Magic's contact
# sizes, which include the via's own metal overlap. Device sizes sit on a
# 0.01 um grid because devices and their contacts are drawn about centres.

namespace eval fm {
    variable rules
    array set rules {
        grid            0.005
        size_grid       0.01

        fet_w_min       0.42
        fet_w_max       100
        fet_l_min       0.15
        fet_l_max       100

        diff_space      0.27
        poly_w          0.15
        poly_space      0.21
        poly_endcap     0.13
        poly_diff       0.075
        licon           0.17
        licon_gate      0.055
        diff_licon      0.04
        diff_licon_end  0.06
        poly_licon      0.05
        poly_licon_end  0.08
        pc_diff         0.19
        pc_pdiff        0.235
        li_w            0.17
        li_space        0.17
        li_licon_end    0.08
        mcon            0.17
        m1_w            0.14
        m1_space        0.14
        m1_mcon         0.03
        m1_mcon_end     0.06
        via1            0.26
        m1_via1_end     0.03
        m2_via1_end     0.03
        m2_w            0.14
        m2_space        0.14
        via2            0.28
        m2_via2_end     0.045
        m3_via2         0.025
        m3_w            0.30
        m3_space        0.30
        nwell_w         0.84
        nwell_space     1.27
        nwell_pdiff     0.18
        nwell_ndiff     0.34
        tap_licon_end   0.12
        psd_nwell       0.13

        latchup         15.0
        tap_distance    10.0
    }

    proc rule {name} {
        variable rules
        if {![info exists rules($name)]} {
            error "fm::rule: no rule named '$name'"
        }
        return $rules($name)
    }
}
