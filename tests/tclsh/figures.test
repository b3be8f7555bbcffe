package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools figures.tcl]
set cases [file join $root tests cases]
source [file join $root lib framematch sense_sizes.tcl]

proc includes {header} {
    set names {}
    foreach line [split $header \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]} {
            lappend names [file tail [file dirname $path]]/[file tail $path]
        }
    }
    return $names
}

# OUTPUT PARSING
test parse-1 {figures are read from name = value lines, other lines are left alone} -body {
    figures::parse "Circuit: * probe\npair_1 = 1.0e-05\npair_ua@0.15 = 30.0247\n  t_inv_ps = 5.31647E+01\n" \
        {pair_ua@0.15 t_inv_ps}
} -result {pair_ua@0.15 30.0247 t_inv_ps 53.1647}

test parse-2 {a garbled value fails} -body {
    figures::parse "pair_ua@0.15 = 30.02.47\n" {pair_ua@0.15}
} -returnCodes error -result {figure pair_ua@0.15 has the unparsable value '30.02.47'}

test parse-3 {a vector that ngspice could not make fails} -body {
    figures::parse "pair_ua@0.15 = \$&pair_ua_0p15\n" {pair_ua@0.15}
} -returnCodes error -result {figure pair_ua@0.15 has the unparsable value '$&pair_ua_0p15'}

test parse-4 {nan fails} -body {
    figures::parse "iref_ua = nan\n" {iref_ua}
} -returnCodes error -result {figure iref_ua has the unparsable value 'nan'}

test parse-5 {a missing figure fails} -body {
    figures::parse "iref_ua = 3.96\nvbp_v = 0.61\n" {iref_ua vbp_v ileg_ua}
} -returnCodes error -result {figure ileg_ua is missing}

test parse-6 {a figure printed twice fails} -body {
    figures::parse "iref_ua = 3.96\niref_ua = 3.97\n" {iref_ua}
} -returnCodes error -result {figure iref_ua is printed twice}

test parse-7 {a candidate without a trip states so} -body {
    figures::parse "notrip_sn_v@0.42_0.5 = 1.71\ntrip_v@0.84_2 = 0.67\n" \
        {{trip_v@0.42_0.5 notrip_sn_v@0.42_0.5} {trip_v@0.84_2 notrip_sn_v@0.84_2}}
} -result {notrip_sn_v@0.42_0.5 1.71 trip_v@0.84_2 0.67}

test parse-8 {a candidate with neither a trip nor its SN level fails} -body {
    figures::parse "trip_v@0.84_2 = 0.67\n" \
        {{trip_v@0.42_0.5 notrip_sn_v@0.42_0.5} {trip_v@0.84_2 notrip_sn_v@0.84_2}}
} -returnCodes error -result {exactly one of trip_v@0.42_0.5, notrip_sn_v@0.42_0.5 must be printed}

test parse-9 {a candidate with both a trip and its SN level fails} -body {
    figures::parse "trip_v@0.84_2 = 0.67\nnotrip_sn_v@0.84_2 = 1.7\n" \
        {{trip_v@0.84_2 notrip_sn_v@0.84_2}}
} -returnCodes error -result {exactly one of trip_v@0.84_2, notrip_sn_v@0.84_2 must be printed}

# CORNER HEADER
test header-1 {a corner with resistor and capacitor corners} -body {
    includes [figures::corner_header {name ss_1v62_m40c process ss vdd 1.62 temp -40 res high cap high}]
} -result {continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice continuous/parameters_cap_high.spice continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice corners/ss.spice ss/specialized_cells.spice rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice}

test header-2 {a corner without them takes the nominal passives} -body {
    includes [figures::corner_header {name sf_1v98_125c process sf vdd 1.98 temp 125 res {} cap {}}]
} -result {continuous/parameters_fet_sf.spice continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice corners/sf.spice sf/specialized_cells.spice rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice}

test header-3 {temperature, supply, seed and the Monte Carlo switches} -body {
    set header [figures::corner_header {name ss_1v62_m40c process ss vdd 1.62 temp -40 res high cap high}]
    list [regexp -all -line {^\.param (MC_MM_SWITCH|MC_PR_SWITCH)=0$} $header] \
        [regexp -all -line {^\.param (corner_factor|process_mc_factor|mismatch_factor)=1$} $header] \
        [regexp -line {^\.temp -40$} $header] [regexp -line {^\.param vdd=1.62$} $header] \
        [regexp -line {^\.option seed=1$} $header]
} -result {2 3 1 1 1}

test header-4 {a process that the kit lacks fails} -body {
    figures::corner_header {name nokit_nom process nokit vdd 1.8 temp 27 res {} cap {}}
} -returnCodes error -match glob -result {figures: corner nokit_nom: the kit has no */parameters_fet_nokit.spice}

# LIMITS FILE
test corners-1 {corners are read in order, spec tables are skipped} -body {
    set corners [figures::read_corners [file join $cases figures_corners.toml]]
    lmap corner $corners {list [dict get $corner name] [dict get $corner vdd] [dict get $corner temp] \
        [dict get $corner res] [dict get $corner cap]}
} -result {{tt_nom 1.8 27 {} {}} {ss_1v62_m40c 1.62 -40 high high}}

test corners-2 {the locked limits file holds 21 corners} -body {
    set corners [figures::read_corners [file join $root signoff fm_tcam16x16.limits.toml]]
    list [llength $corners] [dict get [lindex $corners 0] name] [dict get [lindex $corners end] name]
} -result {21 tt_nom fs_1v98_125c}

test corners-3 {a missing file fails} -body {
    figures::read_corners [file join $cases figures_none.toml]
} -returnCodes error -match glob -result {figures: cannot read the limits file */figures_none.toml}

test corners-4 {a garbled line fails with its number} -body {
    figures::read_corners [file join $cases figures_garbled.toml]
} -returnCodes error -match glob -result {figures: */figures_garbled.toml:4: cannot parse 'vdd 1.8'}

test corners-5 {a value that is no number fails} -body {
    figures::read_corners [file join $cases figures_bad_number.toml]
} -returnCodes error -match glob -result {figures: */figures_bad_number.toml:4: 'vdd' has the unparsable value '1.8V'}

test corners-6 {a corner without a supply fails} -body {
    figures::read_corners [file join $cases figures_no_vdd.toml]
} -returnCodes error -match glob -result {figures: */figures_no_vdd.toml:1: the corner lacks 'vdd'}

test corners-7 {an unknown process fails} -body {
    figures::read_corners [file join $cases figures_nokit.toml]
} -returnCodes error -match glob -result {figures: */figures_nokit.toml:1: unknown process 'nokit'}

test corners-8 {a file without corners fails} -body {
    figures::read_corners [file join $cases figures_no_corner.toml]
} -returnCodes error -match glob -result {figures: */figures_no_corner.toml holds no \[\[corner\]\] entry}

# CROSSING LIST
set crossings [file join $root signoff fm_crossings.toml]
set limits [file join $root signoff fm_tcam16x16.limits.toml]

test crossings-1 {the committed list holds the eight crossings, each with the opposite res and cap} -body {
    lmap corner [figures::read_crossings $crossings] {
        dict with corner {}
        list $name $process $vdd $temp $res $cap
    }
} -result {{ss_lowrc_1v62_m40c ss 1.62 -40 low low} {ss_lowrc_1v62_125c ss 1.62 125 low low} {ss_lowrc_1v98_m40c ss 1.98 -40 low low} {ss_lowrc_1v98_125c ss 1.98 125 low low} {ff_highrc_1v62_m40c ff 1.62 -40 high high} {ff_highrc_1v62_125c ff 1.62 125 high high} {ff_highrc_1v98_m40c ff 1.98 -40 high high} {ff_highrc_1v98_125c ff 1.98 125 high high}}

test crossings-2 {a missing list fails} -body {
    figures::read_crossings [file join $cases crossings_none.toml]
} -returnCodes error -match glob -result {figures: cannot read the crossing list */crossings_none.toml}

test crossings-3 {a garbled line fails with its number} -body {
    figures::read_crossings [file join $cases crossings_garbled.toml]
} -returnCodes error -match glob -result {figures: */crossings_garbled.toml:6: cannot parse 'vdd 1.62'}

test crossings-4 {a process without crossings fails} -body {
    figures::read_crossings [file join $cases crossings_tt.toml]
} -returnCodes error -match glob -result {figures: */crossings_tt.toml: corner tt_lowrc_1v62_m40c has process tt, but a crossing is ss or ff}

test crossings-5 {ss with the resistor corner of the whole form fails} -body {
    figures::read_crossings [file join $cases crossings_ss_high.toml]
} -returnCodes error -match glob -result {figures: */crossings_ss_high.toml: corner ss_lowrc_1v62_m40c has res 'high', but a crossing of ss has res 'low'}

test crossings-6 {ff with the capacitor corner of the whole form fails} -body {
    figures::read_crossings [file join $cases crossings_ff_cap.toml]
} -returnCodes error -match glob -result {figures: */crossings_ff_cap.toml: corner ff_highrc_1v98_125c has cap 'low', but a crossing of ff has cap 'high'}

test crossings-7 {a crossing at the nominal supply fails} -body {
    figures::read_crossings [file join $cases crossings_supply.toml]
} -returnCodes error -match glob -result {figures: */crossings_supply.toml: corner ss_lowrc_1v8_m40c is at 1.8 V and -40 C, not at the ends of 1.62 to 1.98 V and -40 to 125 C}

test crossings-8 {a crossing under a locked corner's name fails} -body {
    figures::read_crossings [file join $cases crossings_misnamed.toml]
} -returnCodes error -match glob -result {figures: */crossings_misnamed.toml: corner ss_1v62_m40c should be named ss_lowrc_1v62_m40c}

test crossings-9 {a crossing given twice fails} -body {
    figures::read_crossings [file join $cases crossings_twice.toml]
} -returnCodes error -match glob -result {figures: */crossings_twice.toml: corner ss_lowrc_1v62_m40c is given twice}

test crossings-10 {seven crossings fail} -body {
    figures::read_crossings [file join $cases crossings_seven.toml]
} -returnCodes error -match glob -result {figures: */crossings_seven.toml holds 7 crossings, not 8}

test crossings-11 {the locked corners come first, then the crossings} -body {
    set corners [figures::all_corners $limits $crossings]
    list [llength $corners] [dict get [lindex $corners 20] name] [dict get [lindex $corners 21] name] \
        [dict get [lindex $corners end] name]
} -result {29 fs_1v98_125c ss_lowrc_1v62_m40c ff_highrc_1v98_125c}

test crossings-12 {a crossing that the limits file holds too fails} -body {
    figures::all_corners [file join $cases limits_with_crossing.toml] $crossings
} -returnCodes error -match glob -result {figures: corner ss_lowrc_1v62_m40c is both in */limits_with_crossing.toml and in */fm_crossings.toml}

test crossings-13 {a missing list stops the whole corner set} -body {
    figures::all_corners $limits [file join $cases crossings_none.toml]
} -returnCodes error -match glob -result {figures: cannot read the crossing list */crossings_none.toml}

# TEMPLATES
test expand-1 {blocks repeat per item and tokens are replaced} -body {
    figures::expand "* title\nv1 a 0 %VDD%\n*%each volt\nm%ID% at=%V%\n*%end\n.end" \
        {VDD 1.8} {volt {{ID 0p05 V 0.05} {ID 0p10 V 0.10}}}
} -result "* title\nv1 a 0 1.8\nm0p05 at=0.05\nm0p10 at=0.10\n.end"

test expand-2 {an inline list gives each word as ID} -body {
    figures::expand "*%each instance = match mask\nx%ID%\n*%end" {} {}
} -result "xmatch\nxmask"

test expand-3 {a token left over fails} -body {
    figures::expand "v1 a 0 %VDD%" {} {}
} -returnCodes error -result {figures: the template leaves %VDD% unreplaced}

test expand-4 {a block over an unknown list fails} -body {
    figures::expand "*%each corner\nx\n*%end" {} {}
} -returnCodes error -result {figures: the template repeats over an unknown list 'corner'}

test expand-5 {a block without its end fails} -body {
    figures::expand "*%each volt\nx" {} {volt {{ID 1}}}
} -returnCodes error -result {figures: the template's block over 'volt' has no *%end}

# DECK FIGURES
test wanted-1 {the pair deck asks for every voltage with two decimals} -body {
    set names [figures::wanted pair [figures::lists pair]]
    list [llength $names] [lrange $names 0 3] [lindex $names end]
} -result {32 {pair_ua@0.05 pair2l_ua@0.05 pair_ua@0.10 pair2l_ua@0.10} pair2l_ua@0.80}

test wanted-2 {the trip deck asks for each of 16 candidates} -body {
    set names [figures::wanted trip [figures::lists trip]]
    list [llength $names] [lindex $names 5]
} -result {16 {trip_v@0.84_1 notrip_sn_v@0.84_1}}

test wanted-3 {the delay deck runs only the candidates that trip} -body {
    set lists [figures::lists tsa {trip_v@0.84_2 0.67 notrip_sn_v@0.42_4 1.7 trip_v@1.68_0.5 0.69}]
    list [figures::wanted tsa $lists] [lmap item [dict get $lists candidate] {dict get $item TRIP}]
} -result {{tsa_ps@0.84_2@0.4 tsai_ps@0.84_2@0.4 tripdyn_v@0.84_2@0.4 tsnr_ps@0.84_2@0.4 tenl_ps@0.84_2@0.4 tsa_ps@0.84_2@1.2 tsai_ps@0.84_2@1.2 tripdyn_v@0.84_2@1.2 tsnr_ps@0.84_2@1.2 tenl_ps@0.84_2@1.2 tsa_ps@1.68_0.5@0.4 tsai_ps@1.68_0.5@0.4 tripdyn_v@1.68_0.5@0.4 tsnr_ps@1.68_0.5@0.4 tenl_ps@1.68_0.5@0.4 tsa_ps@1.68_0.5@1.2 tsai_ps@1.68_0.5@1.2 tripdyn_v@1.68_0.5@1.2 tsnr_ps@1.68_0.5@1.2 tenl_ps@1.68_0.5@1.2} {0.67 0.69}}

test wanted-6 {the ramp deck measures nine lines from 0 to 1.0 V and holds nine more} -body {
    set lists [figures::lists ramp]
    set names [figures::wanted ramp $lists]
    list [llength [dict get $lists path]] [llength [dict get $lists other]] [lrange $names 0 6] [lindex $names end] \
        [llength [lsearch -all $names qstep_fc@*]] [llength [lsearch -all $names imllate_ua@*]]
} -result {9 9 {ibias_ua vbp_bias_v kick_mv ramp_legs iml_ua@0.0 qstep_fc@0.0 imllate_ua@0.0} imllate_ua@1.0 9 9}

test wanted-7 {the ramp deck's template leaves no token unfilled} -body {
    set channel [open [file join $figures::decks_dir ramp.sp]]
    set template [read $channel]
    close $channel
    set text [figures::expand $template [figures::tokens] [figures::lists ramp]]
    list [regexp -all {\nxsense} $text] [regexp -all {iml_ua@} $text] [regexp -all {qstep_fc@} $text] \
        [regexp -all {imllate_ua@} $text] [regexp {%[A-Z_]+%} $text]
} -result {18 9 9 9 0}

test wanted-8 {the drawn pair is read at the pair deck's levels, with the stored data checked} -body {
    set names [figures::wanted cellpair [figures::lists cellpair]]
    list [lindex $names 0] [lindex $names 1] [lindex $names end] [llength $names]
} -result {data_held pairx_ua@0.05 pairx_ua@0.80 17}

test wanted-9 {the drawn-pair deck's template leaves no token unfilled} -body {
    set channel [open [file join $figures::decks_dir cellpair.sp]]
    set template [read $channel]
    close $channel
    set text [figures::expand $template [figures::tokens] [figures::lists cellpair]]
    list [regexp -all {pairx_ua@} $text] [regexp {%[A-Z_]+%} $text]
} -result {16 0}

# Six copies of the sense per candidate: bare, under the replica's load and
# under the delay line's, on each ramp. Every figure is printed once.
test wanted-10 {the delay deck's template builds six senses per candidate and prints every figure} -body {
    set channel [open [file join $figures::decks_dir tsa.sp]]
    set template [read $channel]
    close $channel
    set lists [figures::lists tsa {trip_v@0.84_2 0.67 trip_v@1.68_0.5 0.69}]
    set text [figures::expand $template [figures::tokens] $lists]
    set printed [lmap name [figures::wanted tsa $lists] {regexp -all "echo \"$name = " $text}]
    list [regexp -all {\nxsns_} $text] [regexp -all {\nxmen_} $text] [regexp -all {\nxen_p2_} $text] \
        [lsort -unique $printed] [llength $printed] [regexp {%[A-Z_]+%} $text]
} -result {12 8 4 1 20 0}

# FINGERS
test fingers-1 {a width of whole fingers, and the candidates' counts} -body {
    list [figures::fingers 1.26] [figures::fingers 2.52] [lsort -unique [lmap item [figures::candidates] {
        expr {[dict get $item NF] * 0.42 - [dict get $item N] < 1e-9}
    }]]
} -result {3 6 1}

test fingers-2 {a width just off a whole number of fingers fails} -body {
    figures::fingers 1.27
} -returnCodes error -result {figures: 1.27 um is not a whole number of 0.42 um fingers}

test fingers-3 {a garbled or empty width fails} -body {
    list [catch {figures::fingers abc} one] $one [catch {figures::fingers 0} two] $two
} -result {1 {figures: the width 'abc' is not a positive number} 1 {figures: the width '0' is not a positive number}}

test fingers-4 {the tokens give MEN's fingers and the drawn sense amplifier} -body {
    set tokens [figures::tokens]
    list [expr {[dict get $tokens MEN_NF] * 0.42 - $fm::sense(men_w) < 1e-9}] \
        [string match */build/extracted/fm_ml_sense.spice [dict get $tokens SENSE]]
} -result {1 1}

test tokens-1 {the sense sizes give the source legs and MEN} -body {
    set tokens [figures::tokens]
    list [dict get $tokens LEGS] [dict get $tokens SRC_W] [dict get $tokens SRC_L] [dict get $tokens MEN_W] \
        [string match */build/spice/fm_bias.spice [dict get $tokens BIAS_NETLIST]]
} -result [list $fm::sense(src_legs) $fm::sense(src_w) $fm::sense(src_l) $fm::sense(men_w) 1]

test tokens-2 {a sense sizes file without MEN's width fails} -setup {
    set saved $figures::sense_sizes
    set figures::sense_sizes [file join [makeDirectory sizes] sense_sizes.tcl]
    set channel [open $figures::sense_sizes w]
    puts $channel "namespace eval fm { variable sense; array set sense {src_w 0.84 src_l 1.0 src_legs 20} }"
    close $channel
} -body {
    figures::tokens
} -cleanup {
    set figures::sense_sizes $saved
} -returnCodes error -match glob -result {figures: */sense_sizes.tcl has no size men_w}

test wanted-4 {check figures stay out of the table} -body {
    lmap name {trip_v@0.84_2 notrip_sn_v@0.42_4 data_held csl_ff} {figures::tabled $name}
} -result {1 0 0 1}

test wanted-5 {an unknown deck fails} -body {
    figures::wanted nokit {}
} -returnCodes error -result {figures: unknown deck 'nokit'}

# MISMATCH
# three samples 1, 2 and 3: mean 2, deviation 1
test mismatch-1 {sample deviation worked by hand} -body {
    figures::deviation {1 2 3}
} -result {2.0 1.0}

test mismatch-2 {one sample gives no deviation} -body {
    figures::deviation {1}
} -returnCodes error -result {figures: a deviation needs two samples or more}

# leg steps 2(a-b)/(a+b) of +0.02, 0 and -0.02 have a deviation of 0.02,
# so one leg's sigma is 2% / sqrt(2); the trips 0.60, 0.61, 0.62 give 10 mV
test mismatch-3 {leg and trip sigmas from three samples} -body {
    set samples [dict create \
        1 {ileg_a_ua 1.01 ileg_b_ua 0.99 trip_v@0.84_2 0.60} \
        2 {ileg_a_ua 1.00 ileg_b_ua 1.00 trip_v@0.84_2 0.61} \
        3 {ileg_a_ua 0.99 ileg_b_ua 1.01 trip_v@0.84_2 0.62}]
    set found [figures::mismatch_figures $samples]
    list [format %.4f [dict get $found sigma_ileg_pct]] [format %.2f [dict get $found sigma_trip_mv@0.84_2]] \
        [dict get $found mismatch_samples]
} -result {1.4142 10.00 3}

# The trips 0.76, 0.58 and 0.75 give deviations that differ in the last
# digit when summed in the two orders.
test mismatch-4 {samples that ended in another order give the same figures} -body {
    set samples [dict create \
        1 {ileg_a_ua 1.01 ileg_b_ua 0.99 trip_v@0.84_2 0.76} \
        2 {ileg_a_ua 1.00 ileg_b_ua 1.00 trip_v@0.84_2 0.58} \
        3 {ileg_a_ua 0.99 ileg_b_ua 1.01 trip_v@0.84_2 0.75}]
    set reversed [dict create 3 [dict get $samples 3] 2 [dict get $samples 2] 1 [dict get $samples 1]]
    expr {[figures::mismatch_figures $samples] eq [figures::mismatch_figures $reversed]}
} -result 1

cleanupTests
