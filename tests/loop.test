# Loop-gain post script
source [file join [file dirname [info script]] common.tcl]
source [file join $::root benches loop.tcl]

set ::pi [expr {acos(-1)}]
set ::script [file join $::root benches loop.tcl]

# add, multiply and divide complex pairs apart from the script's own
proc c+ {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}
proc polar {magnitude degrees} {
    set angle [expr {$degrees * $::pi / 180}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}
proc near {a b tolerance} {
    expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1]) <= $tolerance}
}

# sweep 20 points a decade from 1 kHz to 3.16 GHz
proc sweep {} {
    set frequencies {}
    for {set step 0} {$step <= 130} {incr step} {lappend frequencies [expr {10 ** (3 + $step / 20.0)}]}
    return $frequencies
}

# make the probe rows of a loop with a known return ratio
# Each loop is taken as an inverting driver of gain A into a load, with
# ZL/Ro = r = 0.5/(1 + jf/300 MHz). Then T = A r/(1 + r), Tv = A + 1/r and
# Ti = (A + 1) r, so neither run alone gives T and only Tian's combination does.
proc probe_rows {gain} {
    set rows {}
    foreach frequency [sweep] {
        set loop [{*}$gain $frequency]
        set ratio [c/ {0.5 0} [list 1 [expr {$frequency / 300e6}]]]
        set amplifier [c/ [c* $loop [c+ {1 0} $ratio]] $ratio]
        set voltage [c+ $amplifier [c/ {1 0} $ratio]]
        set current [c* [c+ $amplifier {1 0}] $ratio]
        set vy [c/ {1 0} [c+ $voltage {1 0}]]
        set vx [c+ $vy {-1 0}]
        set probe [c/ {-1 0} [c+ $current {1 0}]]
        lappend rows [list $frequency {*}$vx {*}$vy {*}$probe]
    }
    return $rows
}

proc write_loop {folder rows} {
    set text ""
    foreach row $rows {
        append text " [join [lmap value $row {format %.12e $value}] { }]\n"
    }
    set channel [open [file join $folder loop.txt] w]
    puts -nonewline $channel $text
    close $channel
}

# run the script as the sign-off run does, returning exit code, figures and stderr
proc run_loop {folder {arguments {}}} {
    set name [expr {$folder eq "" ? "no_folder" : [file tail $folder]}]
    set errors [file join $::root build test loop $name.stderr]
    file mkdir [file dirname $errors]
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {set ::env(SIGNOFF_DIR) $folder}
    set here [pwd]
    cd $::root
    set status [catch {exec [info nameofexecutable] $::script {*}$arguments 2> $errors} output options]
    cd $here
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {error "the script did not run: $output"}
        regsub {\nchild process exited abnormally$} $output {} output
        if {$output eq "child process exited abnormally"} {set output ""}
    }
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return [list $code $figures $message]
}

# run a synthetic loop and report what came out
proc loop_case {name gain} {
    set folder [scratch loop/$name]
    write_loop $folder [probe_rows $gain]
    lassign [run_loop $folder] code figures message
    if {$code == 0} {
        puts "  $name: pm_deg [dict get $figures pm_deg], ugf_mhz [dict get $figures ugf_mhz]"
    } else {
        puts "  $name: exit $code, $message"
    }
    return [list $code $figures $message]
}

proc within {figures name expected tolerance} {
    if {![dict exists $figures $name]} {return "no $name"}
    set value [dict get $figures $name]
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$name $value"}
}

# evaluate A/((1 + jf/f1)(1 + jf/f2)(1 + jf/f3))
proc three_pole {gain poles frequency} {
    set loop [list $gain 0]
    foreach pole $poles {set loop [c/ $loop [list 1 [expr {$frequency / $pole}]]]}
    return $loop
}

# place poles and gain for a margin at a crossing
# The first pole is placed at 10 kHz. The other two are given by the phase left
# to them, either as one pole beside a fixed third or as a double pole.
proc three_pole_set {margin crossing third} {
    set degrees [expr {180 / $::pi}]
    set left [expr {180 - $margin - atan($crossing / 10e3) * $degrees}]
    if {$third eq "double"} {
        set second [expr {$crossing / tan($left / 2 / $degrees)}]
        set poles [list 10e3 $second $second]
    } else {
        set second [expr {$crossing / tan(($left - atan($crossing / $third) * $degrees) / $degrees)}]
        set poles [list 10e3 $second $third]
    }
    set gain 1.0
    foreach pole $poles {set gain [expr {$gain * hypot(1, $crossing / $pole)}]}
    return [list $gain $poles]
}

# interpolate a piecewise loop, magnitude in dB and phase in degrees against log10(f)
# Every breakpoint lies on the 20-a-decade sweep, so the script's interpolation
# is exact on each segment and the margins below are exact.
proc piecewise {points x} {
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} break
        if {$x >= $x0 - 1e-9 && $x <= $x1 + 1e-9} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "log10(f) = $x lies outside the table"
}

proc table_loop {magnitude phase frequency} {
    set x [expr {log10($frequency)}]
    polar [expr {10 ** ([piecewise $magnitude $x] / 20.0)}] [piecewise $phase $x]
}

# 60.5 dB falling at 20 dB a decade crosses 0 dB at 1.059 MHz (10^6.025)
set ::falling {3.0 60.5 6.3 -5.5 9.5 -133.5}

# read the margins of three-pole loops
test loop-pm60 {a three-pole loop with a 60 deg margin reads 60 deg} -body {
    lassign [three_pole_set 60 10e6 40e6] gain poles
    puts "  pm60: A [format %.5g $gain], poles [lmap pole $poles {format %.5g $pole}] Hz"
    lassign [loop_case pm60 [list three_pole $gain $poles]] code figures
    list $code [within $figures pm_deg 60 0.5] [within $figures ugf_mhz 10 0.1]
} -result {0 ok ok}

# the wrapped phase gives 342 deg, or 162 deg when read from the raw angle
test loop-pm-minus18 {a three-pole loop with a -18 deg margin reads -18 deg} -body {
    lassign [three_pole_set -18 1.3e9 double] gain poles
    puts "  pm_minus18: A [format %.5g $gain], poles [lmap pole $poles {format %.5g $pole}] Hz"
    lassign [loop_case pm_minus18 [list three_pole $gain $poles]] code figures
    list $code [within $figures pm_deg -18 0.5] [string index [dict get $figures pm_deg] 0] [within $figures ugf_mhz 1300 13]
} -result {0 ok - ok}

# test the phase rule at 31.6 kHz, either side of 0 deg
# The phase peaks at that one sweep point, 1 deg higher than at its neighbours.
test loop-phase-above-zero {a phase of +0.5 deg below the crossing fails} -body {
    set phase {3.0 -5 4.45 -0.5 4.5 0.5 4.55 -0.5 5.8 -120 6.3 -120 9.5 -240}
    lassign [loop_case phase_above [list table_loop $::falling $phase]] code figures message
    list $code [dict exists $figures pm_deg] [string match "*+0.500 deg at 31.6228 kHz*" $message] [string match "loop: *misses a path*" $message]
} -result {1 0 1 1}

test loop-phase-below-zero {a phase of -0.5 deg below the crossing passes} -body {
    set phase {3.0 -5 4.45 -1.5 4.5 -0.5 4.55 -1.5 5.8 -120 6.3 -120 9.5 -240}
    lassign [loop_case phase_below [list table_loop $::falling $phase]] code figures
    list $code [within $figures pm_deg 60 0.5] [within $figures ugf_mhz 1.0593 0.001]
} -result {0 ok ok}

# a ripple crosses 0 dB downward at 1.059 MHz and 14.38 MHz (10^7.1579)
# The phase is flat around each crossing, at -150 deg and -130 deg in one
# order or the other, so the two margins are exactly 30 and 50 deg.
set ::ripple {3.0 60.5 6.3 -5.5 6.6 6 7.0 6 7.5 -13 9.5 -93}
proc ripple_phase {first last} {list 3.0 -90 5.8 $first 6.3 $first 6.6 -120 6.9 $last 7.4 $last 9.5 -250}

test loop-ripple-first-worse {a ripple is read at its last crossing when the first is worse} -body {
    lassign [loop_case ripple_first_worse [list table_loop $::ripple [ripple_phase -150 -130]]] code figures
    list $code [within $figures pm_deg 50 0.5] [within $figures ugf_mhz [expr {10 ** (7 + 6 / 38.0) / 1e6}] 0.01]
} -result {0 ok ok}

test loop-ripple-last-worse {a ripple is read at its last crossing when the last is worse} -body {
    lassign [loop_case ripple_last_worse [list table_loop $::ripple [ripple_phase -130 -150]]] code figures
    list $code [within $figures pm_deg 30 0.5] [within $figures ugf_mhz [expr {10 ** (7 + 6 / 38.0) / 1e6}] 0.01]
} -result {0 ok ok}

# refuse loops without a usable crossing
test loop-never-crosses {|T| above 1 over the whole sweep fails} -body {
    lassign [loop_case never_crosses [list table_loop {3.0 40 9.5 10} {3.0 -5 9.5 -90}]] code figures message
    list $code [dict exists $figures pm_deg] [string match "*|T| never crosses 1 between 1 kHz and 3.16228 GHz*" $message]
} -result {1 0 1}

test loop-starts-below {|T| below 1 at the lowest frequency fails} -body {
    lassign [loop_case starts_below [list table_loop {3.0 -1 9.5 -100} {3.0 -5 9.5 -90}]] code figures message
    list $code [dict exists $figures pm_deg] [string match "*|T| starts below 1*1 kHz*" $message]
} -result {1 0 1}

test loop-ends-above {|T| back above 1 at the top of the sweep fails} -body {
    lassign [loop_case ends_above [list table_loop {3.0 60.5 6.3 -5.5 9.0 -5.5 9.5 3} {3.0 -90 9.5 -160}]] code figures message
    list $code [dict exists $figures pm_deg] [string match "*beyond the sweep*" $message]
} -result {1 0 1}

# check Tian's combination through ngspice
# Gain -10 through Ro = 1 kOhm into 1 kOhm parallel 1 nF gives, at 1 Mrad/s,
# T = 10 ZL/(ZL + Ro) = 4 - 2j, Tv = 10 + Ro/ZL = 11 + 1j and Ti = 11 ZL/Ro = 5.5 - 5.5j.
proc rc_loop {} {
    if {[info exists ::rc_folder]} {return $::rc_folder}
    set folder [scratch loop/rc]
    set deck [::bocsize::read_file [file join $::tests cases loop rc_loop.sp]]
    ::bocsize::ngspice $folder rc_loop $deck
    set ::rc_folder $folder
    return $folder
}

test loop-tian-rc {Tian's combination on an RC loop gives 4 - 2j at 1 Mrad/s} -body {
    set rows [::loop::read_table [file join [rc_loop] loop.txt]]
    set target [expr {1e6 / (2 * $::pi)}]
    set index [lsearch -exact [lmap row $rows {expr {abs([lindex $row 0] / $target - 1) < 1e-6}}] 1]
    if {$index < 0} {error "no row at [format %.2f $target] Hz in the ngspice table"}
    set loop [lrange [lindex [::loop::combine $rows] $index] 1 2]
    lassign [::loop::gains [lindex $rows $index]] voltage current
    puts "  rc: [llength $rows] rows, T [lmap value $loop {format %.5f $value}], Tv [lmap value $voltage {format %.5f $value}], Ti [lmap value $current {format %.5f $value}]"
    list [near $loop {4 -2} 1e-3] [near $voltage {4 -2} 1e-3] [near $current {4 -2} 1e-3] [near $voltage {11 1} 1e-3] [near $current {5.5 -5.5} 1e-3]
} -result {1 0 0 1 1}

# |2 + jwRC| = 10 at the crossing, so wRC = sqrt(96)
test loop-rc-margin {the script reads the RC loop's margin and crossing} -body {
    lassign [run_loop [rc_loop]] code figures message
    set margin [expr {180 - atan(sqrt(96) / 2) * 180 / $::pi}]
    set crossing [expr {sqrt(96) / (2 * $::pi)}]
    puts "  rc: pm_deg [dict get $figures pm_deg] against [format %.3f $margin], ugf_mhz [dict get $figures ugf_mhz] against [format %.5f $crossing]"
    list $code [within $figures pm_deg $margin 0.5] [within $figures ugf_mhz $crossing [expr {$crossing / 100}]]
} -result {0 ok ok}

# take the folder from the command line
test loop-argument {the folder may be given as an argument when SIGNOFF_DIR is unset} -body {
    lassign [three_pole_set 60 10e6 40e6] gain poles
    set folder [scratch loop/argument]
    write_loop $folder [probe_rows [list three_pole $gain $poles]]
    lassign [run_loop "" [list $folder]] code figures
    puts "  argument: exit $code, pm_deg [dict get $figures pm_deg]"
    list $code [within $figures pm_deg 60 0.5]
} -result {0 ok}

# two folders named
test loop-two-folders {SIGNOFF_DIR and an argument together are refused} -body {
    lassign [three_pole_set 60 10e6 40e6] gain poles
    set named [scratch loop/two_named]
    set given [scratch loop/two_given]
    write_loop $named [probe_rows [list three_pole $gain $poles]]
    write_loop $given [probe_rows [list three_pole $gain $poles]]
    lassign [run_loop $named [list $given]] code figures message
    puts "  two folders: exit $code, $message"
    list $code [dict exists $figures pm_deg] [string match "*SIGNOFF_DIR (*two_named) and the folder argument (*two_given) are both given*" $message]
} -result {1 0 1}

test loop-no-folder {neither SIGNOFF_DIR nor an argument fails} -body {
    lassign [run_loop ""] code figures message
    puts "  no_folder: exit $code, $message"
    list $code [dict exists $figures pm_deg] [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 0 1}

# refuse broken tables
proc broken_case {name edit} {
    lassign [three_pole_set 60 10e6 40e6] gain poles
    set folder [scratch loop/$name]
    write_loop $folder [probe_rows [list three_pole $gain $poles]]
    set path [file join $folder loop.txt]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [{*}$edit $lines]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    lassign [run_loop $folder] code figures message
    puts "  $name: exit $code, $message"
    list [expr {$code != 0}] [dict exists $figures pm_deg] $message
}

test loop-missing-file {a missing loop.txt fails} -body {
    set folder [scratch loop/missing]
    lassign [run_loop $folder] code figures message
    puts "  missing: exit $code, $message"
    list [expr {$code != 0}] [dict exists $figures pm_deg] [string match "*loop.txt' is missing*" $message]
} -result {1 0 1}

test loop-empty-file {an empty loop.txt fails} -body {
    lassign [broken_case empty {apply {lines {list}}}] failed printed message
    list $failed $printed [string match "*loop.txt holds no data rows" $message]
} -result {1 0 1}

test loop-six-numbers {a row of 6 numbers fails with its line} -body {
    lassign [broken_case six_numbers {apply {lines {lset lines 6 [lrange [lindex $lines 6] 0 5]; return $lines}}}] failed printed message
    list $failed $printed [string match "*line 7: 6 numbers where 7 are expected*" $message]
} -result {1 0 1}

test loop-not-a-number {a field that is not a number fails with its line} -body {
    lassign [broken_case not_a_number {apply {lines {lset lines 8 [lreplace [lindex $lines 8] 3 3 nan]; return $lines}}}] failed printed message
    list $failed $printed [string match "*line 9: 'nan' is not a finite number*" $message]
} -result {1 0 1}

test loop-decreasing-frequency {a falling frequency fails with its line} -body {
    set swap {apply {lines {list {*}[lrange $lines 0 9] [lindex $lines 11] [lindex $lines 10] {*}[lrange $lines 12 end]}}}
    lassign [broken_case decreasing $swap] failed printed message
    list $failed $printed [string match "*line 12: frequency 3.16228 kHz does not rise above 3.54813 kHz*" $message]
} -result {1 0 1}

test loop-few-rows {fewer than 20 rows fail} -body {
    lassign [broken_case few_rows {apply {lines {lrange $lines 0 18}}}] failed printed message
    list $failed $printed [string match "*holds 19 data rows, and at least 20 are needed" $message]
} -result {1 0 1}

test loop-header-line {a header line of vector names fails} -body {
    lassign [broken_case header {apply {lines {linsert $lines 0 "frequency v(x) v(x) v(y) v(y) i(vprb) i(vprb)"}}}] failed printed message
    list $failed $printed [string match "*line 1: 'frequency' is not a finite number*" $message]
} -result {1 0 1}

cleanupTests
