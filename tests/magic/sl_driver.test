package require tcltest 2
namespace import -force ::tcltest::*
package require framematch

set driver_count 0
proc driver_scratch {} {
    fm::new_cell driver_[incr ::driver_count]
}

proc driver_extent {} {
    select top cell
    set box [box values]
    select clear
    lmap value $box { format %.3f [expr {$value / 200.0}] }
}

proc driver_box {driver} {
    lmap value [dict get $driver bbox] { format %.3f $value }
}

# BOX
# two 0.86 um strips around the TCAM cell's 7.23 um, and four rows of
# 3.46 um and two of 3.88 um
test sl-driver-1 {box of the default driver with its strips, and the paint fills it} -setup driver_scratch -body {
    set driver [fm::sl_driver -strips 1]
    list [driver_box $driver] [driver_extent]
} -result {{0.000 0.000 8.950 21.600} {0.000 0.000 8.950 21.600}}

# PORTS
# the search lines leave the top edge at the TCAM cell's column wires, 1.2
# and 6.03 um into the column, and K and M enter at the bottom edge
test sl-driver-2 {search lines on metal2 at the column wires' x, at the top edge} -setup driver_scratch -body {
    set pins [dict get [fm::sl_driver -strips 1] pins]
    set result {}
    foreach name {SL1 SL2 K M} {
        lassign [dict get $pins $name] layer x1 y1 x2 y2
        lappend result [list $name $layer [format %.3f [expr {($x1 + $x2) / 2.0}]] [format %.3f $y1] [format %.3f $y2]]
    }
    set result
} -result {{SL1 m2 2.060 21.300 21.600} {SL2 m2 6.890 21.300 21.600} {K m2 3.500 0.000 0.300} {M m2 5.820 0.000 0.300}}

# PITCH
# The last diffusion, the EQL inverter's VDDP contact at 6.60 um, ends at
# 6.745 um, and half a diffusion space beyond it is 6.88 um.
test sl-driver-3 {a pitch at the rows' limit builds} -setup driver_scratch -body {
    driver_box [fm::sl_driver -strips 1 -pitch 6.88]
} -result {0.000 0.000 8.600 21.600}

test sl-driver-4 {a wider pitch moves the right strip out} -setup driver_scratch -body {
    set driver [fm::sl_driver -strips 1 -pitch 7.5]
    list [driver_box $driver] [lmap value [lrange [lindex [dict get $driver strips] end] 2 end] { format %.3f $value }]
} -result {{0.000 0.000 9.220 21.600} {8.360 18.140 9.220 21.600}}

# REFUSALS
test sl-driver-refuse-1 {a pitch one grid step under the limit} -setup driver_scratch -body {
    fm::sl_driver -pitch 6.875
} -returnCodes error -result {fm::sl_driver: pitch = 6.875 um is narrower than the 6.880 um that the driver's rows need}

test sl-driver-refuse-2 {a garbled pitch} -setup driver_scratch -body {
    fm::sl_driver -pitch 7.2x
} -returnCodes error -result {fm::sl_driver: pitch = '7.2x' is not a number}

test sl-driver-refuse-3 {a pitch off the drawing grid} -setup driver_scratch -body {
    fm::sl_driver -pitch 7.232
} -returnCodes error -result {fm::sl_driver: pitch = 7.232 um is off the 0.005 um grid}

test sl-driver-refuse-4 {an output pfet that the rows do not draw} -setup driver_scratch -body {
    fm::sl_driver -drv_p_w 1.68
} -returnCodes error -result {fm::sl_driver: drv_p_w = 1.68 um: the rows draw it as 4 fingers of 0.84 um}

test sl-driver-refuse-6 {a precharge pfet of one finger, where the rows draw two unequal ones} -setup driver_scratch -body {
    fm::sl_driver -eqd_p_w 0.84
} -returnCodes error -result {fm::sl_driver: eqd_p_w = 0.84 um: the rows draw it as fingers of 0.84 and 0.42 um}

test sl-driver-refuse-5 {an unknown option} -setup driver_scratch -body {
    fm::sl_driver -strip 1
} -returnCodes error -result {fm::sl_driver: unknown option -strip (known: origin, pitch, strips, l, drv_p_w, drv_n_w, eq_w, inv_n_w, inv_p_w, kb_n_w, kb_p_w, eqd_n_w, eqd_p_w, eql_n_w, eql_p_w, pu_n_w, pu_p_w, pd_n_w, pd_p_w, clamp_w)}

cleanupTests
