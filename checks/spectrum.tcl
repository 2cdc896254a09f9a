# Coherent spectrum measurements

namespace eval ::spectrum {
    variable load_ohm 50.0
    variable source_ohm 50.0

    # two-tone plan, 389 and 391 times 5 MHz
    variable tone_lower 1.945e9
    variable tone_upper 1.955e9
    variable product_lower 1.935e9
    variable product_upper 1.965e9
    variable target_dbm 0.0

    # power sweep
    variable carrier 1.95e9
    variable compression_db 1.0

    # limits between the two halves of a step's window, and from step to step
    variable drive_hold_db 0.01
    variable settle_db 0.05
    variable drive_rise_db 0.1

    # coherence tolerance of a DFT bin, in cycles
    variable cycle_tolerance 1e-3
}

proc ::spectrum::fail {message} {
    return -code error -errorcode SPECTRUM $message
}

proc ::spectrum::say {text} {
    puts $text
    flush stdout
}

proc ::spectrum::figure {name value} {
    say [format "%s = %.4f" $name $value]
}

# read a wrdata table
# A complex vector fills two columns of the same name, real part first.
proc ::spectrum::read_table {path wanted} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "table '$path' is missing or cannot be read"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {fail "table '$path' holds [llength $lines] lines, and a header and a row at least are needed"}

    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    set columns {}
    set number 0
    foreach name $names {
        dict lappend columns $name $number
        incr number
    }
    foreach name $wanted {
        if {![dict exists $columns $name]} {
            fail "table '$path' has no column $name (it has [join [lsort -unique $names] {, }])"
        }
    }

    set data [dict create]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail "table '$path' line $row holds [llength $values] values for [llength $names] columns"
        }
        foreach value $values {
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
                fail "table '$path' line $row: '$value' is not a finite number"
            }
        }
        foreach name $wanted {
            set picked {}
            foreach column [dict get $columns $name] {lappend picked [lindex $values $column]}
            dict lappend data $name $picked
        }
    }
    return $data
}

# check the time grid
proc ::spectrum::uniform_step {path times} {
    set count [llength $times]
    if {$count < 3} {fail "table '$path' holds $count points, too few for a record"}
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {fail "table '$path' has no rising time scale"}
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $times $index] - [lindex $times $index-1]}]
        if {abs($gap - $step) > 1e-3 * $step} {
            fail "table '$path' is not on a uniform grid: a step of [format %.4g $gap] s to line [expr {$index + 2}] against [format %.4g $step] s"
        }
    }
    return $step
}

# one DFT bin
# Returns the peak amplitude of the line at the frequency. The record must hold
# a whole number of its cycles, since a rectangular window leaks otherwise.
proc ::spectrum::amplitude {samples step frequency} {
    variable cycle_tolerance
    set count [llength $samples]
    set cycles [expr {$frequency * $count * $step}]
    if {abs($cycles - round($cycles)) > $cycle_tolerance} {
        fail [format "a record of %d points at %.6g s holds %.4f cycles of %.6g Hz, not a whole number" \
            $count $step $cycles $frequency]
    }
    set angle [expr {2.0 * acos(-1) * round($cycles) / $count}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach sample $samples {
        set phase [expr {$angle * $index}]
        set real [expr {$real + $sample * cos($phase)}]
        set imaginary [expr {$imaginary - $sample * sin($phase)}]
        incr index
    }
    expr {2.0 * hypot($real, $imaginary) / $count}
}

# power of a peak amplitude into a load, in dBm
proc ::spectrum::dbm {amplitude ohm} {
    if {$amplitude <= 0} {return -Inf}
    expr {10.0 * log10($amplitude * $amplitude / (2.0 * $ohm) / 1e-3)}
}

# available power of a source's open-circuit amplitude, in dBm
proc ::spectrum::available_dbm {amplitude} {
    variable source_ohm
    if {$amplitude <= 0} {return -Inf}
    expr {10.0 * log10($amplitude * $amplitude / (8.0 * $source_ohm) / 1e-3)}
}

# pick the worse product
proc ::spectrum::worse {lower upper} {
    if {$upper > $lower} {return [list upper $upper]}
    return [list lower $lower]
}

# change of a line from the first half of a record to the second, in dB
proc ::spectrum::drift_db {samples step frequency} {
    set half [expr {[llength $samples] / 2}]
    set early [amplitude [lrange $samples 0 $half-1] $step $frequency]
    set late [amplitude [lrange $samples $half end] $step $frequency]
    if {$early <= 0 || $late <= 0} {return Inf}
    expr {20.0 * log10($late / $early)}
}

# interpolate between two points
proc ::spectrum::between {x1 y1 x2 y2 x} {
    expr {$y1 + ($y2 - $y1) * ($x - $x1) / ($x2 - $x1)}
}

# measure one two-tone level
proc ::spectrum::two_tone_level {path} {
    variable load_ohm
    foreach name {tone_lower tone_upper product_lower product_upper} {variable $name}
    set data [read_table $path {time v(p2)}]
    set times [lmap entry [dict get $data time] {lindex $entry 0}]
    set output [lmap entry [dict get $data v(p2)] {lindex $entry 0}]
    set step [uniform_step $path $times]

    # drop the last point, which closes the period
    set output [lrange $output 0 end-1]
    set level [dict create path $path]
    foreach {name frequency} [list tone_lower $tone_lower tone_upper $tone_upper \
        product_lower $product_lower product_upper $product_upper] {
        dict set level $name [dbm [amplitude $output $step $frequency] $load_ohm]
    }
    set tone [expr {([dict get $level tone_lower] + [dict get $level tone_upper]) / 2.0}]
    dict set level tone $tone
    dict set level lower_dbc [expr {[dict get $level product_lower] - $tone}]
    dict set level upper_dbc [expr {[dict get $level product_upper] - $tone}]
    if {![string is double -strict [dict get $level tone]] || [dict get $level tone] == -Inf} {
        fail "table '$path' holds no tone"
    }
    return $level
}

# two-tone figures
proc ::spectrum::imd3 {paths} {
    variable target_dbm
    if {[llength $paths] != 2} {fail "imd3 needs exactly two level tables, and [llength $paths] are given"}

    # measure each level
    set levels {}
    foreach path $paths {
        set level [two_tone_level $path]
        lappend levels $level
        say [format "spectrum: %s: tones %.3f and %.3f dBm, products %.3f (lower) and %.3f (upper) dBm" \
            [file tail $path] [dict get $level tone_lower] [dict get $level tone_upper] \
            [dict get $level product_lower] [dict get $level product_upper]]
    }
    set levels [lsort -real -command {apply {{a b} {
        expr {[dict get $a tone] < [dict get $b tone] ? -1 : [dict get $a tone] > [dict get $b tone]}
    }}} $levels]
    lassign $levels low high
    set x1 [dict get $low tone]
    set x2 [dict get $high tone]

    # check the levels bracket the target
    if {$x2 - $x1 < 0.5} {
        fail [format "the two levels give %.3f and %.3f dBm per tone, too close to interpolate" $x1 $x2]
    }
    if {$x2 - $x1 > 6.0} {
        fail [format "the two levels give %.3f and %.3f dBm per tone, more than 6 dB apart" $x1 $x2]
    }
    if {$x1 > $target_dbm || $x2 < $target_dbm} {
        fail [format "the two levels give %.3f and %.3f dBm per tone, which do not bracket %.1f dBm" \
            $x1 $x2 $target_dbm]
    }

    # print each level
    foreach level $levels number {1 2} {
        figure level${number}_tone_dbm [dict get $level tone]
        figure level${number}_lower_dbc [dict get $level lower_dbc]
        figure level${number}_upper_dbc [dict get $level upper_dbc]
    }

    # interpolate at the target
    set lower [between $x1 [dict get $low lower_dbc] $x2 [dict get $high lower_dbc] $target_dbm]
    set upper [between $x1 [dict get $low upper_dbc] $x2 [dict get $high upper_dbc] $target_dbm]
    lassign [worse $lower $upper] side imd3
    figure lower_dbc $lower
    figure upper_dbc $upper
    say "spectrum: the $side product is the worse at [format %.1f $target_dbm] dBm per tone"
    figure imd3_dbc $imd3
    figure asym_db [expr {abs($upper - $lower)}]
    figure oip3_dbm [expr {$target_dbm - $imd3 / 2.0}]
}

# small-signal transducer gain from an AC table
proc ::spectrum::small_signal_gain {path} {
    set data [read_table $path {frequency v(s) v(p2)}]
    variable carrier
    set found {}
    foreach frequency [dict get $data frequency] source [dict get $data v(s)] output [dict get $data v(p2)] {
        if {[llength $source] != 2 || [llength $output] != 2} {
            fail "table '$path' holds real columns where complex v(s) and v(p2) are needed"
        }
        if {abs([lindex $frequency 0] - $carrier) <= 1e-6 * $carrier} {
            set found [list $source $output]
        }
    }
    if {$found eq ""} {fail "table '$path' has no point at [format %.6g $carrier] Hz"}
    lassign $found source output
    set in [expr {hypot([lindex $source 0], [lindex $source 1])}]
    set out [expr {hypot([lindex $output 0], [lindex $output 1])}]
    if {$in <= 0 || $out <= 0} {fail "table '$path' gives no gain at [format %.6g $carrier] Hz"}

    # transducer gain between equal source and load resistances
    expr {20.0 * log10(2.0 * $out / $in)}
}

# power-sweep figures
proc ::spectrum::p1db {step_seconds window_seconds tran_path ac_path} {
    foreach name {carrier compression_db drive_hold_db settle_db drive_rise_db load_ohm} {variable $name}
    set gain [small_signal_gain $ac_path]
    figure gain_ss_db $gain

    # cut the staircase
    set data [read_table $tran_path {time v(s) v(p2)}]
    set times [lmap entry [dict get $data time] {lindex $entry 0}]
    set source [lmap entry [dict get $data v(s)] {lindex $entry 0}]
    set output [lmap entry [dict get $data v(p2)] {lindex $entry 0}]
    set step [uniform_step $tran_path $times]
    set per_step [expr {round($step_seconds / $step)}]
    set per_window [expr {round($window_seconds / $step)}]
    if {abs($per_step * $step - $step_seconds) > 1e-3 * $step || abs($per_window * $step - $window_seconds) > 1e-3 * $step} {
        fail "a step of $step_seconds s or a window of $window_seconds s is not a whole number of $step s points"
    }
    if {$per_window < 2 || $per_window > $per_step} {
        fail "a window of $window_seconds s does not fit in a step of $step_seconds s"
    }
    set count [expr {([llength $times] - 1) / $per_step}]
    if {$count < 3} {fail "table '$tran_path' holds $count steps of $step_seconds s, and three at least are needed"}

    # measure each step
    set points {}
    set previous -Inf
    for {set number 0} {$number < $count} {incr number} {
        set last [expr {($number + 1) * $per_step - 1}]
        set first [expr {$last - $per_window + 1}]
        set window_source [lrange $source $first $last]
        set window_output [lrange $output $first $last]

        # check the drive holds and the output has settled
        set changing [drift_db $window_source $step $carrier]
        if {abs($changing) > $drive_hold_db} {
            fail [format "step %d: the drive changes by %.3f dB within its window, more than %.2f dB" \
                [expr {$number + 1}] $changing $drive_hold_db]
        }
        set moving [drift_db $window_output $step $carrier]
        if {abs($moving) > $settle_db} {
            fail [format "step %d: the output moves by %.3f dB within its window, more than %.2f dB, so it has not settled" \
                [expr {$number + 1}] $moving $settle_db]
        }
        set drive [available_dbm [amplitude $window_source $step $carrier]]
        if {$drive < $previous + $drive_rise_db} {
            fail [format "step %d: the drive of %.3f dBm does not rise from %.3f dBm" [expr {$number + 1}] $drive $previous]
        }
        set previous $drive
        set out [dbm [amplitude $window_output $step $carrier] $load_ohm]
        set compression [expr {$gain - ($out - $drive)}]
        say [format "spectrum: step %d from %.3f ns: drive %.3f dBm, output %.3f dBm, compression %.3f dB" \
            [expr {$number + 1}] [expr {[lindex $times $first] * 1e9}] $drive $out $compression]
        lappend points [list $drive $out $compression [lindex $times [expr {$number * $per_step}]] [lindex $times $last]]
    }

    # interpolate at the compression point
    lassign [lindex $points 0] drive out compression
    if {$compression >= $compression_db} {
        fail [format "the first step is already %.3f dB compressed" $compression]
    }
    figure gain_first_step_db [expr {$out - $drive}]
    for {set number 1} {$number < $count} {incr number} {
        lassign [lindex $points $number-1] drive1 out1 compression1
        lassign [lindex $points $number] drive2 out2 compression2 from to
        if {$compression2 >= $compression_db} {
            set output_dbm [between $compression1 $out1 $compression2 $out2 $compression_db]
            set input_dbm [between $compression1 $drive1 $compression2 $drive2 $compression_db]
            figure op1db_dbm $output_dbm
            figure ip1db_dbm $input_dbm
            return [list [expr {$number + 1}] $from $to]
        }
    }
    lassign [lindex $points end] drive out compression
    fail [format "the last step reaches %.3f dBm with %.3f dB of compression, short of %.1f dB" $out $compression $compression_db]
}

proc ::spectrum::main {arguments} {
    set folder ""
    set mode [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
    if {[lindex $arguments 0] eq "-dir"} {
        set folder [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            fail "SIGNOFF_DIR is not set and no -dir FOLDER is given, so there is no run folder"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    switch -- $mode {
        imd3 {
            if {[llength $arguments] != 2} {fail "usage: tclsh checks/spectrum.tcl imd3 ?-dir FOLDER? LEVEL1 LEVEL2"}
            imd3 [lmap path $arguments {file join $folder $path}]
        }
        p1db {
            if {[llength $arguments] != 4 || ![string is double -strict [lindex $arguments 0]]
                || ![string is double -strict [lindex $arguments 1]]} {
                fail "usage: tclsh checks/spectrum.tcl p1db ?-dir FOLDER? STEP_S WINDOW_S TRAN_TABLE AC_TABLE"
            }
            lassign $arguments step window tran ac
            set drive [p1db $step $window [file join $folder $tran] [file join $folder $ac]]
            lassign $drive number from to
            say [format "spectrum: step %d, from %.3f to %.3f ns, is the first past the compression point" $number [expr {$from * 1e9}] [expr {$to * 1e9}]]

            # leave its span for the device-voltage check
            set channel [open [file join $folder p1db_drive.txt] w]
            puts $channel [format "%.6e %.6e" $from $to]
            close $channel
        }
        default {fail "usage: tclsh checks/spectrum.tcl imd3|p1db ?-dir FOLDER? ..."}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        ::spectrum::main $argv
    } trap SPECTRUM {message} {
        puts stderr "spectrum: $message"
        exit 1
    } on error {message} {
        puts stderr "spectrum: internal error: $message"
        exit 1
    }
}
