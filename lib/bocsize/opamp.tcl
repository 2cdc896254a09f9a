# Bias op-amp sizing

namespace eval ::bocsize::opamp {
    variable generator "bocsize opamp"
    variable cells {bocamp_opamp}

    # current split and fixed lengths
    variable tail_share 0.25
    variable pair_length 0.5
    variable mirror_length 0.6
    variable finger 5.0

    # Pair area sets the offset against the 0.4 mA allowance of the supply
    # budget. A larger pair loads VREP and costs replica-loop margin.
    variable pair_area 30.0

    # search ranges
    variable gm2_choices {6e-3 7e-3 8e-3 9e-3 10e-3 11e-3 12e-3}
    variable gbw_choices {30e6 40e6 50e6 60e6 70e6 80e6 90e6}
    variable zero_ratios {2.0 3.0 4.0 6.0 8.0 12.0}
    variable resistor_width 1.0

    # gate-bias impedance goal at 10 MHz
    # Extraction added up to 7 ohm to the zbias bench, so the goal keeps 15 ohm
    # under the 50 ohm row.
    variable zbias_frequency 10e6
    variable zbias_goal 35.0

    # frequency sweep
    variable sweep {1e3 3e9 20}

    variable spec {
        topology {kind word required 1 placeholder NAME about "op-amp topology" values {two_stage folded_cascode}}
        load     {kind word required 1 placeholder PRESET about "load preset of the op-amp output" values gatebias}
        pm       {kind number default 60 unit deg min 45 max 80 about "least phase margin over the preset load at every corner"}
        out      {kind folder default build/cells about "folder that receives the views and predictions"}
    }
    variable views_spec {
        views {kind folder required 1 about "folder whose op-amp params file is turned into a netlist and symbol again"}
    }
    variable usage "bocsize opamp -topology two_stage|folded_cascode -load gatebias ?-pm DEG? ?-out FOLDER?\n       bocsize opamp -views FOLDER"
    variable notes "  -views FOLDER    write the op-amp netlist and symbol in FOLDER again from its params file, without sizing

The op-amp draws the current that driver reserves for it, biased from PB of the
IREF mirror. Only two_stage is built; folded_cascode is refused until the rival
design is built. The sg13_hv_nmos and sg13_hv_pmos tables are read from
build/lut of the current folder and built there when missing. Without -out,
the views go to build/cells of the current folder, and only 'make update-cells'
copies them into cells. A run works in build/opamp/run-PID, which becomes
build/opamp/last when the run succeeds."
}

proc ::bocsize::command_opamp {args} {
    ::bocsize::opamp::run {*}$args
}

proc ::bocsize::opamp::run {args} {
    variable generator
    variable cells
    variable spec
    variable views_spec
    variable usage
    variable notes
    set started [clock seconds]

    # views from committed params
    if {"-views" in $args} {
        return [::bocsize::writer::views_command opamp $views_spec $args $usage $notes $generator $cells]
    }

    # check inputs first
    set options [::bocsize::options opamp $spec $args $usage $notes]
    if {[dict get $options topology] eq "folded_cascode"} {
        ::bocsize::fail "-topology folded_cascode: the folded-cascode op-amp is not built yet; size two_stage"
    }
    ::bocsize::gatebias::check_name [dict get $options load]
    set target [dict get $options pm]
    set files {bocamp_opamp.params.tcl bocamp_opamp.spice bocamp_opamp.sym bocamp_opamp.predicted}
    set out [::bocsize::check_folder [dict get $options out] -out $files]
    set base [::bocsize::check_folder [file join build opamp] "run folder"]
    ::bocsize::simulator_ready
    ::bocsize::writer::topology

    # fixed devices, then the search
    set work [::bocsize::run_folder $base run]
    try {
        set fit [::bocsize::passives::rppd_fit [file join $work rppd] [list $::bocsize::opamp::resistor_width]]
        set sizes [fixed_sizes]
        set design [search $sizes $fit $target]
        set sizes [dict get $design sizes]

        # transistor check runs
        set checked {}
        foreach corner [::bocsize::corner_names] {
            ::bocsize::say "opamp: check run at $corner"
            set run [check_run [file join $work $corner] $corner $sizes]
            if {[dict get $run pm] < $target} {
                ::bocsize::fail [format "the transistor check run at %s holds %.1f deg, under the %.1f deg of -pm" $corner [dict get $run pm] $target]
            }
            dict set checked $corner $run
        }
    } trap {BOCSIZE USER} {message} {
        ::bocsize::fail "$message (decks and logs of this run in $work)"
    }

    # write views, keep run
    set texts [::bocsize::writer::cell_texts $generator $cells $sizes]
    dict set texts bocamp_opamp.predicted [report $design $checked]
    ::bocsize::writer::write_texts $generator $out $texts
    set last [file join $base last]
    if {[catch {file delete -force $last; file rename $work $last}]} {set last $work}
    ::bocsize::say "opamp: decks and logs of this run in $last"
    ::bocsize::say "opamp: done in [expr {[clock seconds] - $started}] s"
}

# split into unit fingers
proc ::bocsize::opamp::fingered {prefix width length} {
    variable finger
    set count [expr {max(1, int(ceil($width / $finger - 1e-9)))}]
    set each [::bocsize::round_to [expr {$width / $count}] 0.01]
    dict create ${prefix}_w [expr {$count * $each}] ${prefix}_l $length ${prefix}_ng $count
}

# current sources and pair
proc ::bocsize::opamp::fixed_sizes {} {
    variable tail_share
    variable pair_length
    variable pair_area
    set current $::bocsize::gatebias::current
    set density $::bocsize::gatebias::bias_density
    set length $::bocsize::gatebias::bias_length
    set tail [expr {$tail_share * $current}]
    set sizes [fingered mt [expr {$tail / $density}] $length]
    set sizes [dict merge $sizes [fingered mp [expr {($current - $tail) / $density}] $length]]
    set sizes [dict merge $sizes [fingered mi [expr {$pair_area / $pair_length}] $pair_length]]
    ::bocsize::say [format "opamp: tail %.0f uA, second stage %.0f uA, both from PB at %.1f uA/um" \
        [expr {$tail * 1e6}] [expr {($current - $tail) * 1e6}] [expr {$density * 1e6}]]
    return $sizes
}

# size second stage and mirror
# The mirror runs at the output device's density, so N1 sits at the output
# device's Vgs and the offset has no systematic part.
proc ::bocsize::opamp::second_stage {sizes gm2} {
    variable mirror_length
    set hv [::bocsize::lut::table sg13_hv_nmos [dict get [::bocsize::corner tt] mos] [dict get [::bocsize::corner tt] temp]]
    set current [expr {$::bocsize::gatebias::current * (1.0 - $::bocsize::opamp::tail_share)}]
    set vout [expr {[tcl::mathop::+ {*}$::bocsize::gatebias::common_mode] / 2.0}]
    set vgs [::bocsize::lut::vgs_for_gmid $hv $mirror_length [expr {$gm2 / $current}] $vout 0.0]
    set density [::bocsize::lut::at $hv $mirror_length $vgs $vout 0.0 id]
    set sizes [dict merge $sizes [fingered mo [expr {$current / $density}] $mirror_length]]
    set half [expr {$::bocsize::gatebias::current * $::bocsize::opamp::tail_share / 2.0}]
    dict merge $sizes [fingered ml [expr {[dict get $sizes mo_w] * $half / $current}] $mirror_length]
}

# table operating point
proc ::bocsize::opamp::operating_point {corner sizes} {
    set spec [::bocsize::corner $corner]
    set vdd [dict get $spec vdd]
    set hp [::bocsize::lut::table sg13_hv_pmos [dict get $spec mos] [dict get $spec temp]]
    set hn [::bocsize::lut::table sg13_hv_nmos [dict get $spec mos] [dict get $spec temp]]
    set density $::bocsize::gatebias::bias_density
    set length $::bocsize::gatebias::bias_length
    set vcm [expr {[tcl::mathop::+ {*}$::bocsize::gatebias::common_mode] / 2.0}]

    # PB diode
    set vsg [::bocsize::lut::vgs_for_density $hp $length $density 1.2 0.0]
    set vsg [::bocsize::lut::vgs_for_density $hp $length $density $vsg 0.0]

    # second stage at the output's common mode
    set output [expr {$density * [dict get $sizes mp_w] * [::bocsize::driver::pmos_clm $hp $vsg [expr {$vdd - $vcm}] $length]}]
    set vgs_out [::bocsize::lut::vgs_for_density $hn [dict get $sizes mo_l] [expr {$output / [dict get $sizes mo_w]}] $vcm 0.0]

    # first stage
    # The pair's wells are at VDD. At fast_cold its Vsb passes the table's top,
    # where it is read.
    set body_top [lindex [dict get [::bocsize::lut::entry $hp] grid vsb] 1]
    set tail_node [expr {$vcm + 1.0}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set tail [expr {$density * [dict get $sizes mt_w] * [::bocsize::driver::pmos_clm $hp $vsg [expr {$vdd - $tail_node}] $length]}]
        set half [expr {$tail / 2.0}]
        set vgs_mirror [::bocsize::lut::vgs_for_density $hn [dict get $sizes ml_l] [expr {$half / [dict get $sizes ml_w]}] 0.8 0.0]
        set vgs_mirror [::bocsize::lut::vgs_for_density $hn [dict get $sizes ml_l] [expr {$half / [dict get $sizes ml_w]}] $vgs_mirror 0.0]
        set pair_vsd [expr {max(0.1, $tail_node - $vgs_mirror)}]
        set pair_vsb [expr {min($vdd - $tail_node, $body_top)}]
        set vsg_pair [::bocsize::lut::vgs_for_density $hp [dict get $sizes mi_l] [expr {$half / [dict get $sizes mi_w]}] $pair_vsd $pair_vsb]
        set tail_node [expr {$vcm + $vsg_pair}]
    }

    # table values scaled by width
    set point [dict create corner $corner vdd $vdd tail $tail output $output vgs_out $vgs_out vgs_mirror $vgs_mirror tail_node $tail_node]
    foreach {name table prefix vgs vds vsb} [list \
            pair $hp mi $vsg_pair $pair_vsd $pair_vsb \
            mirror $hn ml $vgs_mirror $vgs_mirror 0.0 \
            out $hn mo $vgs_out $vcm 0.0 \
            load $hp mp $vsg [expr {min($vdd - $vcm, 3.3)}] 0.0] {
        set width [dict get $sizes ${prefix}_w]
        foreach field {gm gds cgg cgd cdd} {
            dict set point $name $field [expr {[::bocsize::lut::at $table [dict get $sizes ${prefix}_l] $vgs $vds $vsb $field] * $width}]
        }
    }
    return $point
}

# model loop gain and impedance
proc ::bocsize::opamp::model {point values case f gm2_factor} {
    set w [::bocsize::rf::omega $f]
    dict with point {}
    set cc [expr {[dict get $values cc] * [dict get $case mim]}]
    set rz [dict get $values rz]
    set gm1 [dict get $pair gm]
    set gm2 [expr {[dict get $out gm] * $gm2_factor}]

    set pole [expr {[dict get $mirror gm] / (2.0 * [dict get $mirror cgg] + [dict get $mirror cdd] + [dict get $pair cdd])}]
    set mirror_gain [::bocsize::rf::inv [list 1.0 [expr {$w / $pole}]]]
    set gm1_net [::bocsize::rf::scale [::bocsize::rf::add {1.0 0.0} $mirror_gain] [expr {$gm1 / 2.0}]]

    set y1 [list [expr {[dict get $pair gds] + [dict get $mirror gds]}] \
        [expr {$w * ([dict get $out cgg] - [dict get $out cgd] + [dict get $pair cdd] + [dict get $mirror cdd])}]]
    set y_own [list [expr {[dict get $out gds] + [dict get $load gds]}] \
        [expr {$w * ([dict get $out cdd] - [dict get $out cgd] + [dict get $load cdd] + [dict get $pair cgg] / 2.0)}]]
    lassign [::bocsize::gatebias::load_y $case $f] y_load y_rfin
    set y2 [::bocsize::rf::add $y_own $y_load]
    set yf [::bocsize::rf::add [::bocsize::rf::inv [list $rz [expr {-1.0 / ($w * $cc)}]]] [list 0.0 [expr {$w * [dict get $out cgd]}]]]
    set forward [::bocsize::rf::sub [::bocsize::rf::c $gm2] $yf]

    # loop gain broken at the inverting input
    set denominator [::bocsize::rf::add [::bocsize::rf::mul [::bocsize::rf::add $y1 $yf] [::bocsize::rf::add $y2 $yf]] \
        [::bocsize::rf::mul $yf $forward]]
    set loop [::bocsize::rf::div [::bocsize::rf::mul $gm1_net $forward] $denominator]

    # impedance at RFIN with the loop closed
    set y_vbo [::bocsize::rf::add [::bocsize::rf::add $y_own [list 0.0 [expr {$w * [dict get $case bypass]}]]] $yf]
    set y_vbo [::bocsize::rf::add $y_vbo [::bocsize::rf::div [::bocsize::rf::mul [::bocsize::rf::add $gm1_net $yf] $forward] \
        [::bocsize::rf::add $y1 $yf]]]
    set z_branch [::bocsize::rf::add [list [dict get $case resistance] [expr {$w * [dict get $case inductor]}]] [::bocsize::rf::inv $y_vbo]]
    set z_rfin [::bocsize::rf::inv [::bocsize::rf::add $y_rfin [::bocsize::rf::inv $z_branch]]]
    list $loop $z_rfin
}

# sweep frequencies
proc ::bocsize::opamp::frequencies {} {
    variable sweep
    lassign $sweep low high per_decade
    set count [expr {int(round(log10($high / $low) * $per_decade))}]
    set result {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend result [expr {$low * pow(10.0, double($index) / $per_decade)}]
    }
    return $result
}

# margin of a swept loop
# A loop that cannot be read (no crossing, a rising phase) counts as no margin.
proc ::bocsize::opamp::margin_of {loop} {
    set phases [::loop::unwrap $loop]
    try {
        set crossing [::loop::crossing $loop $phases]
        list [::loop::margin $loop $phases $crossing] [lindex $crossing 0] ""
    } trap {LOOP UNREADABLE} {message} {
        list -999.0 0.0 $message
    }
}

# judge one design
# The gate-bias impedance is read at the corner's own MIM value and the
# nominal gm2, as the zbias bench sees it.
proc ::bocsize::opamp::judge {points values} {
    variable zbias_frequency
    set gm2_spread $::bocsize::gatebias::gm2_spread
    set entries {}
    dict for {corner point} $points {
        lassign [::bocsize::passives::corner_factors $corner] capfactor resfactor
        set scaled [dict replace $values rz [expr {[dict get $values rz] * $resfactor}]]
        foreach case [::bocsize::gatebias::cases $capfactor] {
            foreach factor [list [expr {1.0 - $gm2_spread}] 1.0 [expr {1.0 + $gm2_spread}]] {
                set loop {}
                foreach f [frequencies] {
                    lappend loop [list $f {*}[lindex [model $point $scaled $case $f $factor] 0]]
                }
                lappend entries [dict create corner $corner case "[dict get $case name], gm2 x$factor" \
                    pm [lindex [margin_of $loop] 0] zbias 0.0]
            }
        }
        foreach side {greatest least} {
            lassign [model $point $scaled [::bocsize::gatebias::case $side $capfactor] $zbias_frequency 1.0] - z
            lappend entries [dict create corner $corner case "$side bounds at the corner's MIM" pm 1e9 zbias [::bocsize::rf::mag $z]]
        }
    }
    worst_of $entries
}

# pick the worst entries
proc ::bocsize::opamp::worst_of {entries} {
    if {[llength $entries] == 0} {::bocsize::fail "no load case was judged"}
    set worst [dict create pm 1e9 zbias 0.0 case "" corner "" each {}]
    foreach entry $entries {
        set corner [dict get $entry corner]
        if {![dict exists $worst each $corner]} {dict set worst each $corner [dict create pm 1e9 zbias 0.0]}
        if {[dict get $entry pm] < [dict get $worst pm]} {
            dict set worst pm [dict get $entry pm]
            dict set worst case [dict get $entry case]
            dict set worst corner $corner
        }
        dict set worst zbias [expr {max([dict get $worst zbias], [dict get $entry zbias])}]
        dict set worst each $corner pm [expr {min([dict get $worst each $corner pm], [dict get $entry pm])}]
        dict set worst each $corner zbias [expr {max([dict get $worst each $corner zbias], [dict get $entry zbias])}]
    }
    return $worst
}

# prefer least gm2, then margin
proc ::bocsize::opamp::prefer {candidate best} {
    if {$best eq ""} {return 1}
    set gm2 [dict get $candidate gm2]
    set held [dict get $best gm2]
    if {abs($gm2 - $held) > 1e-12} {return [expr {$gm2 < $held}]}
    expr {[dict get $candidate worst pm] > [dict get $best worst pm]}
}

# nearest miss
# Within the zbias goal the most margin is nearest, and outside it the least zbias.
proc ::bocsize::opamp::closer {candidate held goal} {
    if {$held eq ""} {return 1}
    set within [expr {[dict get $candidate worst zbias] <= $goal}]
    set held_within [expr {[dict get $held worst zbias] <= $goal}]
    if {$within != $held_within} {return $within}
    if {$within} {return [expr {[dict get $candidate worst pm] > [dict get $held worst pm]}]}
    expr {[dict get $candidate worst zbias] < [dict get $held worst zbias]}
}

proc ::bocsize::opamp::closest_text {closest goal} {
    if {$closest eq ""} {return "no design was judged"}
    set design [format "gm2 %.1f mS, GBW %.0f MHz, Cc %.2f pF, Rz %.0f ohm" [expr {[dict get $closest gm2] * 1e3}] \
        [expr {[dict get $closest gbw] / 1e6}] [expr {[dict get $closest cc] * 1e12}] [dict get $closest rz]]
    set worst [dict get $closest worst]
    if {[dict get $worst zbias] <= $goal} {
        return [format "the best margin found is %.1f deg (%s at %s), with %s and zbias %.1f ohm" [dict get $worst pm] \
            [dict get $worst case] [dict get $worst corner] $design [dict get $worst zbias]]
    }
    format "no design keeps zbias within %.0f ohm, and the least found is %.1f ohm, with %s and %.1f deg" \
        $goal [dict get $worst zbias] $design [dict get $worst pm]
}

# search gm2, GBW and Rz
proc ::bocsize::opamp::search {sizes fit target} {
    variable gm2_choices
    variable gbw_choices
    variable zero_ratios
    variable resistor_width
    variable zbias_goal
    set best ""
    set closest ""
    ::bocsize::say "opamp: search over gm2, GBW and Rz (worst figures over corners, load bounds, MIM and gm2 spreads)"
    foreach gm2 $gm2_choices {
        set trial [second_stage $sizes $gm2]
        set points {}
        foreach corner [::bocsize::corner_names] {dict set points $corner [operating_point $corner $trial]}
        set gm1 [dict get $points tt pair gm]
        foreach gbw $gbw_choices {
            set side [::bocsize::passives::mim_side [expr {$gm1 / ([::bocsize::rf::omega $gbw])}]]
            set cc [::bocsize::passives::mim_value $side]
            foreach ratio $zero_ratios {
                try {
                    set length [::bocsize::passives::rppd_length $fit $resistor_width [expr {$ratio / $gm2}]]
                } trap {BOCSIZE USER} {} {
                    continue
                }
                set rz [::bocsize::passives::rppd_value $fit $resistor_width $length]
                set worst [judge $points [dict create cc $cc rz $rz]]
                set ok [expr {[dict get $worst pm] >= $target && [dict get $worst zbias] <= $zbias_goal}]
                ::bocsize::say [format "  gm2 %.1f mS, GBW %2.0f MHz (Cc %.2f pF), Rz %5.0f ohm: pm %6.1f deg, zbias %5.1f ohm%s" \
                    [expr {$gm2 * 1e3}] [expr {$gbw / 1e6}] [expr {$cc * 1e12}] $rz [dict get $worst pm] [dict get $worst zbias] \
                    [expr {$ok ? "" : "  (misses)"}]]
                set candidate [dict create gm2 $gm2 gbw $gbw cc $cc rz $rz worst $worst]
                if {[closer $candidate $closest $zbias_goal]} {set closest $candidate}
                if {$ok && [prefer [dict create gm2 $gm2 worst $worst] $best]} {
                    set chosen $trial
                    dict set chosen cc_w $side
                    dict set chosen cc_l $side
                    dict set chosen cc_count 1
                    dict set chosen rz_w $resistor_width
                    dict set chosen rz_l $length
                    set best [dict create sizes $chosen worst $worst points $points gm2 $gm2 gbw $gbw cc $cc rz $rz]
                }
            }
        }
    }
    if {$best eq ""} {
        ::bocsize::fail [format "no design holds %.1f deg over the gatebias load with the gate-bias impedance under %.0f ohm at 10 MHz; %s" \
            $target $zbias_goal [closest_text $closest $zbias_goal]]
    }
    ::bocsize::say [format "opamp: chose gm2 %.1f mS, GBW %.0f MHz, Cc %.2f pF, Rz %.0f ohm: worst pm %.1f deg (%s at %s), worst zbias %.1f ohm" \
        [expr {[dict get $best gm2] * 1e3}] [expr {[dict get $best gbw] / 1e6}] [expr {[dict get $best cc] * 1e12}] [dict get $best rz] \
        [dict get $best worst pm] [dict get $best worst case] [dict get $best worst corner] [dict get $best worst zbias]]
    return $best
}

# transistor check run
# The loop is broken at the inverting input, a gate, which is exact here
# because this deck has no replica path. The load is ideal and nominal, while
# Cc and Rz take the corner's own values.
proc ::bocsize::opamp::check_run {folder corner sizes} {
    variable zbias_frequency
    variable sweep
    set case [::bocsize::gatebias::case greatest 1.0]
    set vcm [expr {[tcl::mathop::+ {*}$::bocsize::gatebias::common_mode] / 2.0}]
    set reference [expr {$::bocsize::gatebias::bias_density * 20.0}]
    set netlist [::bocsize::writer::cell_spice $::bocsize::opamp::generator bocamp_opamp $sizes]
    lassign $sweep low high per_decade
    set deck "* bocsize opamp check at $corner
[::bocsize::decks::corner_header $corner]$netlist
VDD vdd 0 {vdd}
VCM inp 0 $vcm
XPB pb pb vdd vdd $::bocsize::gatebias::bias_model w=20u l=${::bocsize::gatebias::bias_length}u ng=4
IPB pb 0 $reference
* loop broken at the inverting input
xop inp inn pb vdd 0 vbo bocamp_opamp
LBR vbo inn 1G
CBR inn ninj 1
VINJ ninj 0 dc 0 ac 1
[::bocsize::gatebias::load_spice $case {}]
* closed copy for the gate-bias impedance
xopz inp vboz pb vdd 0 vboz bocamp_opamp
[::bocsize::gatebias::load_spice $case z]
IZ 0 rfinz dc 0 ac 1
.control
op
let p_idd_ma = (-i(vdd) - $reference) * 1000 / 2
let p_offset_mv = (v(vbo) - v(inp)) * 1000
print p_idd_ma p_offset_mv > op.txt
set wr_singlescale
ac dec $per_decade $low $high
let t = -v(vbo) / v(inn)
let tr = real(t)
let ti = imag(t)
wrdata loop.txt tr ti
ac lin 1 $zbias_frequency $zbias_frequency
let p_z = mag(v(rfinz))
print p_z > zbias.txt
.endc
.end
"
    ::bocsize::ngspice $folder check $deck
    set printed [::bocsize::decks::read_printed [file join $folder op.txt] {idd_ma offset_mv}]
    set loop {}
    foreach line [split [::bocsize::read_file [file join $folder loop.txt]] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 3 || [catch {::tcl::mathop::+ {*}$line}]} {::bocsize::fail "unparsed line in $folder/loop.txt: $line"}
        lappend loop $line
    }
    if {[llength $loop] < 20} {::bocsize::fail "$folder/loop.txt holds [llength $loop] frequencies"}
    lassign [margin_of $loop] pm ugf why
    if {$why ne ""} {::bocsize::say "opamp: check run at $corner: $why"}
    set zbias [dict get [::bocsize::decks::read_printed [file join $folder zbias.txt] z] z]
    dict create pm $pm ugf $ugf zbias $zbias idd [dict get $printed idd_ma] offset [dict get $printed offset_mv]
}

# print and write the predictions
proc ::bocsize::opamp::report {design checked} {
    set generator $::bocsize::opamp::generator
    set lines [list "# Generated by $generator: loop model over the gatebias preset, and transistor check runs at its greatest bounds" \
        "corner worst_pm_deg worst_zbias_ohm model_pm_deg model_ugf_mhz check_pm_deg check_ugf_mhz check_zbias_ohm check_idd_ma check_offset_mv"]
    set each [dict get $design worst each]
    ::bocsize::say "\nopamp: worst over the preset load (model) and check runs at its greatest bounds"
    ::bocsize::say [format "  %-10s %9s %9s %9s %9s %9s %9s %9s %8s %8s" corner "worst pm" "worst zb" "model pm" "model ugf" "run pm" "run ugf" "run zb" "run idd" "run vos"]
    ::bocsize::say [format "  %-10s %9s %9s %9s %9s %9s %9s %9s %8s %8s" "" deg ohm deg MHz deg MHz ohm mA mV]
    set values [dict create cc [dict get $design cc] rz [dict get $design rz]]
    set case [::bocsize::gatebias::case greatest 1.0]
    foreach corner [::bocsize::corner_names] {
        set pm [dict get $each $corner pm]
        set zbias [dict get $each $corner zbias]
        set run [dict get $checked $corner]
        lassign [::bocsize::passives::corner_factors $corner] capfactor resfactor
        set scaled [dict create cc [expr {[dict get $values cc] * $capfactor}] rz [expr {[dict get $values rz] * $resfactor}]]
        set loop {}
        foreach f [frequencies] {
            lappend loop [list $f {*}[lindex [model [dict get $design points $corner] $scaled $case $f 1.0] 0]]
        }
        lassign [margin_of $loop] model_pm model_ugf
        ::bocsize::say [format "  %-10s %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f %8.3f %8.2f" $corner $pm $zbias $model_pm \
            [expr {$model_ugf / 1e6}] [dict get $run pm] [expr {[dict get $run ugf] / 1e6}] [dict get $run zbias] \
            [dict get $run idd] [dict get $run offset]]
        lappend lines [format "%s %.2f %.2f %.2f %.3f %.2f %.3f %.2f %.4f %.3f" $corner $pm $zbias $model_pm \
            [expr {$model_ugf / 1e6}] [dict get $run pm] [expr {[dict get $run ugf] / 1e6}] [dict get $run zbias] \
            [dict get $run idd] [dict get $run offset]]
    }
    return "[join $lines \n]\n"
}
