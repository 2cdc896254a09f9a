# IREF step overshoot measure
source [file join [file dirname [info script]] common.tcl]
source [file join $::tests bench.tcl]

# measure lines from the bench
proc measure_lines {} {
    set lines [split [::bocsize::read_file [file join $::root benches irefstep.sp]] \n]
    set begin [lsearch -exact $lines "* begin overshoot measure"]
    set end [lsearch -exact $lines "* end overshoot measure"]
    if {$begin < 0 || $end <= $begin} {
        error "benches/irefstep.sp has no overshoot measure between its marker comments"
    }
    return [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]]
}

# run the measure on a known current
# Every case steps at 1 us and settles by 4 us, as in the bench.
proc measure {name waveform {probe VFEED} {stop 4u}} {
    set deck "* overshoot measure on $name\n"
    append deck "ITEST 0 feed pwl($waveform)\n"
    append deck "$probe feed 0 0\n"
    append deck ".control\ntran 1n $stop\nlet step_time = 1u\nlet end_time = 4u\n"
    append deck [join [measure_lines] \n]
    append deck "\n.endc\n.end\n"
    if {[catch {::bocsize::ngspice [scratch irefstep_$name] measure $deck} log]} {
        puts "  $name: refused, [lindex [split $log \n] 0]"
        return -code error $log
    }
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    set result [lmap figure {im1_before_ma im1_after_ma im1_step_pct overshoot_pct} {
        if {![dict exists $figures $figure]} {error "$name: no $figure in the log"}
        format %.4f [dict get $figures $figure]
    }]
    puts "  $name: before, after, step, overshoot = $result"
    return $result
}

test irefstep-markers {the bench holds the measure between its markers} -body {
    set lines [measure_lines]
    puts "  [llength $lines] measure lines"
    list [expr {[lsearch -glob $lines "*i(vfeed)*"] >= 0}] [expr {[lsearch -glob $lines "print *overshoot_pct*"] >= 0}]
} -result {1 1}

# 10 mA to 11 mA with a peak of 11.25 mA: 25 % of the 1 mA step
test irefstep-rising-peak {a rising step with a known peak gives 25 %} -body {
    measure rising_peak {0 10m 1u 10m 1.001u 10.5m 1.1u 11.25m 1.5u 11m 4u 11m}
} -result {10.0000 11.0000 10.0000 25.0000}

test irefstep-rising-monotonic {a rising step without a peak gives 0} -body {
    measure rising_monotonic {0 10m 1u 10m 1.5u 11m 4u 11m}
} -result {10.0000 11.0000 10.0000 0.0000}

# a dip to 9.5 mA at the edge, then 11.1 mA: only the 10 % past the final value counts
test irefstep-dip-first {an undershoot at the edge is no overshoot} -body {
    measure dip_first {0 10m 1u 10m 1.002u 9.5m 1.1u 11.1m 1.5u 11m 4u 11m}
} -result {10.0000 11.0000 10.0000 10.0000}

# 10 mA to 9 mA with a low of 8.8 mA: 20 % of the 1 mA step
test irefstep-falling-peak {a falling step is judged past its final value below} -body {
    measure falling_peak {0 10m 1u 10m 1.1u 8.8m 1.5u 9m 4u 9m}
} -result {10.0000 9.0000 -10.0000 20.0000}

test irefstep-falling-monotonic {a falling step without a peak gives 0} -body {
    measure falling_monotonic {0 10m 1u 10m 1.5u 9m 4u 9m}
} -result {10.0000 9.0000 -10.0000 0.0000}

# 0.5 % is too little to scale a peak against
test irefstep-small-step {a step under 1 % is refused} -body {
    measure small_step {0 10m 1u 10m 1.1u 10.2m 1.5u 10.05m 4u 10.05m}
} -returnCodes error -match glob -result {*failed: Error: argument out of range for divide*}

test irefstep-no-step {no step at all is refused} -body {
    measure no_step {0 10m 4u 10m}
} -returnCodes error -match glob -result {*failed: Error: argument out of range for divide*}

# steps either side of 1 %
test irefstep-step-just-over {a step of 1.1 % is measured} -body {
    measure step_just_over {0 10m 1u 10m 1.1u 10.12m 1.5u 10.11m 4u 10.11m}
} -result {10.0000 10.1100 1.1000 9.0909}

test irefstep-step-just-under {a step of 0.9 % is refused} -body {
    measure step_just_under {0 10m 1u 10m 1.1u 10.1m 1.5u 10.09m 4u 10.09m}
} -returnCodes error -match glob -result {*failed: Error: argument out of range for divide*}

# VFEED renamed, so i(vfeed) is missing
test irefstep-missing-current {a missing current fails the measure} -body {
    measure missing_current {0 10m 1u 10m 1.5u 11m 4u 11m} VPROBE
} -returnCodes error -match glob -result {*failed: Error: RHS "i(vfeed) * 1000" invalid*}

# the run ends at 3 us, before the final value is taken
test irefstep-short-run {a run that ends before the final value fails the measure} -body {
    measure short_run {0 10m 1u 10m 1.5u 11m 4u 11m} VFEED 3u
} -returnCodes error -match glob -result {*failed: Error: measure  im1_after_ma  find(AT) : out of interval*}

cleanupTests
