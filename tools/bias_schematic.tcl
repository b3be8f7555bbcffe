# Writes the xschem schematic of fm_bias from the finger rows that its layout
# generator draws, so that the two cannot drift apart. make renews
# build/xschem/fm_bias.sch, and signoff's rebuilt check compares it with the
# committed xschem/fm_bias.sch; `tclsh tools/bias_schematic.tcl xschem/fm_bias.sch`
# renews that.

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval fm {}
foreach part {sizes.tcl sense_sizes.tcl blocks/bias.tcl} {
    source [file join $root lib framematch $part]
}

namespace eval schematic {
    variable lines {}
    variable label 0
}

proc schematic::add {text} {
    variable lines
    lappend lines $text
}

proc schematic::pin {x y net {flip 1}} {
    variable label
    incr label
    add "C {lab_pin.sym} $x $y 0 $flip {name=l$label sig_type=std_logic lab=$net}"
}

# one kit device of mult fingers; the pfet has its source on top
proc schematic::fet {name type x y w l mult drain gate source body} {
    set model [expr {$type eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    add "C {sky130_fd_pr/$model.sym} $x $y 0 0 \{name=$name"
    add "W=$w"
    add "L=$l"
    add "nf=1"
    add "mult=$mult"
    add "ad=\"'int((nf+1)/2) * W/nf * 0.29'\""
    add "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\""
    add "as=\"'int((nf+2)/2) * W/nf * 0.29'\""
    add "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\""
    add "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\""
    add "sa=0 sb=0 sd=0"
    add "model=$model"
    add "spiceprefix=X"
    add "\}"
    set top [expr {$type eq "n" ? $drain : $source}]
    set bottom [expr {$type eq "n" ? $source : $drain}]
    pin [expr {$x + 20}] [expr {$y - 30}] $top
    pin [expr {$x - 20}] $y $gate 0
    pin [expr {$x + 20}] [expr {$y + 30}] $bottom
    pin [expr {$x + 20}] $y $body
}

proc schematic::resistor {name x y l plus minus} {
    add "C {sky130_fd_pr/res_xhigh_po_0p35.sym} $x $y 0 0 \{name=$name"
    add "L=$l"
    add "model=res_xhigh_po_0p35"
    add "spiceprefix=X"
    add "mult=1\}"
    pin $x [expr {$y - 30}] $plus
    pin $x [expr {$y + 30}] $minus
    pin [expr {$x - 20}] $y VSS 0
}

proc schematic::write {path} {
    variable lines
    set lines {}
    add "v {xschem version=3.4.5 file_version=1.2}"
    add "G {}"
    add "K {}"
    add "V {}"
    add "S {}"
    add "E {}"
    set y -400
    foreach port {VBP PG_EN VDDP VDD VSS} {
        add "C {iopin.sym} -200 $y 0 1 {name=p_$port lab=$port}"
        incr y 20
    }

    # FINGER ROWS
    set x 0
    foreach row [fm::bias_rows $fm::bias(boost)] {
        lassign $row name type w l ref out outputs source gate ref_net out_net
        set body [fm::bias_ring_net $type $source]
        set y 0
        set groups [concat [expr {$ref > 0 ? [list $ref_net $ref] : {}}] [list $out_net $out] $outputs]
        set index 0
        foreach {drain count} $groups {
            fet M${name}_[incr index] $type $x $y $w $l $count $drain $gate $source $body
            incr y 200
        }
        fet M${name}_dummy $type $x $y $w $l 2 $source $source $source $body
        incr x 300
    }

    # RESISTOR CHAINS
    set x 0
    foreach segment [fm::bias_resistors] {
        lassign $segment name from to length
        resistor R$name $x 1400 $length $from $to
        incr x 200
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/bias_schematic.tcl OUTPUT.sch"
    exit 2
}
if {[catch {schematic::write [lindex $argv 0]} message]} {
    puts stderr "bias_schematic: $message"
    exit 1
}
