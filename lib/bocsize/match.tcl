# Lumped match

namespace eval ::bocsize::match {
    # input block ahead of the series inductor, 4.1 ohm at 1.95 GHz, so that the inductor sets the reactance
    variable input_block 20e-12

    # DC block under a shunt input inductor, so that the inductor does not short the gate bias
    variable shunt_block 100e-12
}

# match networks as ABCD
proc ::bocsize::match::input_abcd {match f capfactor} {
    variable shunt_block
    set parts {}
    lappend parts [::bocsize::rf::series [::bocsize::rf::capacitor_z $f [expr {[dict get $match in_block] * $capfactor}]]]
    if {[dict get $match in_series_l] > 0} {
        lappend parts [::bocsize::rf::series [::bocsize::rf::inductor_z $f [dict get $match in_series_l]]]
    }
    if {[dict get $match in_shunt_c] > 0} {
        lappend parts [::bocsize::rf::shunt [::bocsize::rf::inv [::bocsize::rf::capacitor_z $f [expr {[dict get $match in_shunt_c] * $capfactor}]]]]
    }
    if {[dict get $match in_shunt_l] > 0} {
        set z [::bocsize::rf::add [::bocsize::rf::inductor_z $f [dict get $match in_shunt_l]] [::bocsize::rf::capacitor_z $f $shunt_block]]
        lappend parts [::bocsize::rf::shunt [::bocsize::rf::inv $z]]
    }
    ::bocsize::rf::chain {*}$parts
}

proc ::bocsize::match::output_abcd {match f capfactor} {
    ::bocsize::rf::chain \
        [::bocsize::rf::shunt [::bocsize::rf::inv [::bocsize::rf::inductor_z $f [dict get $match out_feed_l]]]] \
        [::bocsize::rf::series [::bocsize::rf::capacitor_z $f [expr {[dict get $match out_block] * $capfactor}]]]
}

# synthesise both L networks
proc ::bocsize::match::synthesise {y rload} {
    variable input_block
    set f $::bocsize::rf::center
    set w [::bocsize::rf::omega $f]
    lassign $y y11 y12 y21 y22
    set ys [::bocsize::rf::c 0.02]
    set match {}
    for {set pass 0} {$pass < 6} {incr pass} {
        # size the output network
        set yout [::bocsize::rf::sub $y22 [::bocsize::rf::div [::bocsize::rf::mul $y12 $y21] [::bocsize::rf::add $y11 $ys]]]
        set bout [lindex $yout 1]
        set feedloss 0.0
        if {[dict exists $match out_feed_l]} {
            set feedloss [expr {1.0 / (10.0 * $w * [dict get $match out_feed_l])}]
        }
        set gseries [expr {1.0 / $rload - $feedloss}]
        if {$gseries <= 0 || 1.0 / $gseries <= 50.0} {
            ::bocsize::fail "the load line of [format %.0f $rload] ohm cannot be reached with a series block into 50 ohm"
        }
        set x [expr {sqrt(50.0 / $gseries - 2500.0)}]
        set bseries [expr {$x * $gseries / 50.0}]
        set need [expr {$bout + $bseries}]
        if {$need <= 0} {::bocsize::fail "the cascode output is inductive at band centre; no shunt feed inductor fits"}
        dict set match out_feed_l [expr {1.0 / ($w * $need)}]
        dict set match out_block [expr {1.0 / ($w * $x)}]

        # size the input network
        set load [::bocsize::rf::inv [::bocsize::rf::into_port1 [output_abcd $match $f 1.0] 50.0]]
        set yin [::bocsize::rf::sub $y11 [::bocsize::rf::div [::bocsize::rf::mul $y12 $y21] [::bocsize::rf::add $y22 $load]]]
        lassign $yin gin bin
        if {$gin <= 0} {return [dict create error "input conductance [format %.2f [expr {$gin * 1e3}]] mS at band centre"]}
        if {1.0 / $gin <= 50.0} {return [dict create error "input resistance [format %.1f [expr {1.0 / $gin}]] ohm is below 50 ohm"]}
        set xs [expr {sqrt(50.0 / $gin - 2500.0)}]
        dict set match in_series_l 0.0
        dict set match in_shunt_c 0.0
        dict set match in_shunt_l 0.0
        set shunt [expr {-$bin - $xs * $gin / 50.0}]
        if {$shunt >= 0} {
            dict set match in_block [expr {1.0 / ($w * $xs)}]
            if {$shunt > 0} {dict set match in_shunt_c [expr {$shunt / $w}]}
        } else {
            set shunt [expr {-$bin + $xs * $gin / 50.0}]
            dict set match in_block $input_block
            if {$shunt >= 0} {
                dict set match in_series_l [expr {($xs + 1.0 / ($w * $input_block)) / $w}]
                if {$shunt > 0} {dict set match in_shunt_c [expr {$shunt / $w}]}
            } else {
                dict set match in_block [expr {1.0 / ($w * $xs)}]
                dict set match in_shunt_l [expr {1.0 / ($w * (-$bin - $xs * $gin / 50.0) * -1.0)}]
            }
        }
        set ys [::bocsize::rf::inv [::bocsize::rf::into_port2 [input_abcd $match $f 1.0] 50.0]]
    }
    return $match
}

# figures of one corner
proc ::bocsize::match::figures {result match resistance capacitance capfactor resfactor} {
    set gain_min 1e9
    set gain_center 0.0
    foreach row [dict get $result band] {
        lassign $row f y
        set y [::bocsize::rf::with_feedback $y $f [expr {$resistance * $resfactor}] [expr {$capacitance * $capfactor}]]
        set total [::bocsize::rf::chain [input_abcd $match $f $capfactor] [::bocsize::rf::y_to_abcd $y] [output_abcd $match $f $capfactor]]
        set s [::bocsize::rf::abcd_to_s $total]
        set gain [::bocsize::rf::db [lindex $s 2]]
        set gain_min [expr {min($gain_min, $gain)}]
        if {abs($f - $::bocsize::rf::center) < 1e6} {set gain_center $gain}
    }
    set gin_min 1e9
    set k_min 1e9
    set delta_max 0.0
    set mu_min 1e9
    foreach row [concat [dict get $result wide] [dict get $result band]] {
        lassign $row f y
        set y [::bocsize::rf::with_feedback $y $f [expr {$resistance * $resfactor}] [expr {$capacitance * $capfactor}]]
        lassign $y y11 y12 y21 y22
        set load [::bocsize::rf::inv [::bocsize::rf::into_port1 [output_abcd $match $f $capfactor] 50.0]]
        set yin [::bocsize::rf::sub $y11 [::bocsize::rf::div [::bocsize::rf::mul $y12 $y21] [::bocsize::rf::add $y22 $load]]]
        set gin_min [expr {min($gin_min, [lindex $yin 0])}]
        set total [::bocsize::rf::chain [input_abcd $match $f $capfactor] [::bocsize::rf::y_to_abcd $y] [output_abcd $match $f $capfactor]]
        set s [::bocsize::rf::abcd_to_s $total]
        set k_min [expr {min($k_min, [::bocsize::rf::rollett $s])}]
        set delta_max [expr {max($delta_max, [::bocsize::rf::mag [::bocsize::rf::delta $s]])}]
        set mu_min [expr {min($mu_min, [::bocsize::rf::mu $s])}]
    }
    dict create gain_min $gain_min gain_center $gain_center gin_min $gin_min k_min $k_min delta_max $delta_max mu_min $mu_min
}
