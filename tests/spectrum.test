# Coherent spectrum measurements
source [file join [file dirname [info script]] common.tcl]

set ::script [file join $::root checks spectrum.tcl]
set ::cases [file join $::tests cases spectrum]
source $::script

# cubic two-ports of the hand check
# The weak one has its 1 dB compression point at 13.5 dBm, inside the finest steps
# of the staircase. The strong one gives about -33 dBc at 0 dBm per tone.
set ::a1 4.0
set ::weak -3.292357
set ::strong -15.18

# run the script as the bench does
proc run_script {script arguments} {
    set errors [file join $::root build test spectrum.stderr]
    file mkdir [file dirname $errors]
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2> $errors} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {error "the script did not run: $output"}
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return [list $code $figures $message $output]
}

# write a wrdata table
proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {puts $channel " [join [lmap value $row {format %.8e $value}] {  }]"}
    close $channel
}

# two-tone record of known lines, on the bench's 20 ps grid
proc two_tone_table {path tone_dbm lower_dbc upper_dbc {points 10001}} {
    set amplitude [expr {sqrt(2.0 * 50 * 1e-3 * pow(10, $tone_dbm / 10.0))}]
    set lower [expr {$amplitude * pow(10, $lower_dbc / 20.0)}]
    set upper [expr {$amplitude * pow(10, $upper_dbc / 20.0)}]
    set pi [expr {acos(-1)}]
    set rows {}
    for {set index 0} {$index < $points} {incr index} {
        set time [expr {100e-9 + $index * 20e-12}]
        set value [expr {$amplitude * (cos(2 * $pi * 1.945e9 * $time) + cos(2 * $pi * 1.955e9 * $time + 1.0))
            + $lower * sin(2 * $pi * 1.935e9 * $time) + $upper * cos(2 * $pi * 1.965e9 * $time + 2.0)}]
        lappend rows [list $time $value]
    }
    write_table $path {time v(p2)} $rows
}

# staircase record of known drive and output, 32 points a period
# Each step is given as drive in dBm and output in dBm. The second half of the
# last step's window can be given another drive, or another output.
proc staircase_table {path steps {late_db 0} {late_output_db 0}} {
    set pi [expr {acos(-1)}]
    set step [expr {1.0 / (1.95e9 * 32)}]
    set rows {}
    set index 0
    set number 0
    set count [llength $steps]
    foreach pair $steps {
        lassign $pair drive output
        set source [expr {sqrt(8.0 * 50 * 1e-3 * pow(10, $drive / 10.0))}]
        set load [expr {sqrt(2.0 * 50 * 1e-3 * pow(10, $output / 10.0))}]
        for {set point 0} {$point < 1600} {incr point} {
            set time [expr {$index * $step}]
            set scale 1.0
            set output_scale 1.0
            if {[incr number] > ($count * 1600 - 320)} {
                set scale [expr {pow(10, $late_db / 20.0)}]
                set output_scale [expr {pow(10, $late_output_db / 20.0)}]
            }
            lappend rows [list $time [expr {$scale * $source * sin(2 * $pi * 1.95e9 * $time)}] \
                [expr {$output_scale * $load * sin(2 * $pi * 1.95e9 * $time + 0.5)}]]
            incr index
        }
    }
    lappend rows [list [expr {$index * $step}] 0.0 0.0]
    write_table $path {time v(s) v(p2)} $rows
}

# AC table of a given transducer gain
proc ac_table {path gain_db} {
    set out [expr {0.5 * pow(10, $gain_db / 20.0)}]
    write_table $path {frequency v(s) v(s) v(p2) v(p2)} [list [list 1.95e9 1.0 0.0 0.0 $out]]
}

# compare to a tolerance
proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {return "no $name"}
    set value [dict get $figures $name]
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$name $value, not [format %.4f $expected]"}
}

# single bins
test spectrum-amplitude-coherent {a line on a whole number of cycles gives its amplitude} -body {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set index 0} {$index < 10000} {incr index} {
        lappend samples [expr {0.5 * cos(2 * $pi * 1.945e9 * $index * 20e-12 + 0.3) + 0.01 * cos(2 * $pi * 1.955e9 * $index * 20e-12)}]
    }
    list [format %.9f [::spectrum::amplitude $samples 20e-12 1.945e9]] [format %.9f [::spectrum::amplitude $samples 20e-12 1.955e9]] \
        [format %.9f [::spectrum::amplitude $samples 20e-12 1.935e9]]
} -result {0.500000000 0.010000000 0.000000000}

test spectrum-amplitude-leaking {a record of 9990 points is refused at 1.945 GHz} -body {
    set samples [lrepeat 9990 0.0]
    list [catch {::spectrum::amplitude $samples 20e-12 1.945e9} message] $message
} -result {1 {a record of 9990 points at 2e-11 s holds 388.6110 cycles of 1.945e+09 Hz, not a whole number}}

# the coherence and grid tolerances, either side
test spectrum-amplitude-cycles-near {a record 0.0005 cycles off a whole number is taken, and 0.0015 cycles off is refused} -body {
    set samples [lrepeat 10000 0.0]
    set inside [expr {20e-12 * 389.0005 / 389.0}]
    set outside [expr {20e-12 * 389.0015 / 389.0}]
    list [catch {::spectrum::amplitude $samples $inside 1.945e9}] \
        [catch {::spectrum::amplitude $samples $outside 1.945e9} message] [string match "*389.0015 cycles*not a whole number" $message]
} -result {0 1 1}

test spectrum-grid-near {a gap 0.05 % off the step is taken, and 0.15 % off is refused} -body {
    set inside {0.0 1.0 2.0005 3.0 4.0}
    set outside {0.0 1.0 2.0015 3.0 4.0}
    list [::spectrum::uniform_step near $inside] [catch {::spectrum::uniform_step near $outside} message] \
        [string match "*not on a uniform grid*" $message]
} -result {1.0 1 1}

test spectrum-dbm {0.31623 V peak is 0 dBm into 50 ohm and 0.63246 V open-circuit is 0 dBm available} -body {
    list [format %.4f [::spectrum::dbm 0.316228 50]] [format %.4f [::spectrum::dbm 1.0 50]] \
        [format %.4f [::spectrum::available_dbm 0.632456]] [::spectrum::dbm 0.0 50]
} -result {0.0000 10.0000 0.0000 -Inf}

# the worse product, in both orders
test spectrum-worse-lower {the lower product is picked when it is the larger} -body {
    ::spectrum::worse -40.0 -45.0
} -result {lower -40.0}

test spectrum-worse-upper {the upper product is picked when it is the larger} -body {
    ::spectrum::worse -45.0 -40.0
} -result {upper -40.0}

# tables that must be refused
foreach {name content pattern} {
    header_only " time v(p2)\n" {*holds 1 lines, and a header and a row at least are needed}
    garbled " time v(p2)\n 1e-9 0.1\n 2e-9 0.1.2\n 3e-9 0.1\n" {*line 3: '0.1.2' is not a finite number}
    not_a_number " time v(p2)\n 1e-9 0.1\n 2e-9 nan\n 3e-9 0.1\n" {*line 3: 'nan' is not a finite number}
    ragged " time v(p2)\n 1e-9 0.1\n 2e-9\n 3e-9 0.1\n" {*line 3 holds 1 values for 2 columns}
    no_column " time v(p3)\n 1e-9 0.1\n 2e-9 0.1\n 3e-9 0.1\n" {*has no column v(p2) (it has time, v(p3))}
    uneven " time v(p2)\n 1e-9 0.1\n 2e-9 0.1\n 3.5e-9 0.1\n 4e-9 0.1\n" {*is not on a uniform grid: a step of 1.5e-09 s to line 4 against 1e-09 s}
} {
    test spectrum-table-$name "a table that is $name is refused" -body {
        set folder [scratch spectrum/$name]
        set channel [open [file join $folder level.txt] w]
        puts -nonewline $channel [subst -nocommands -novariables $content]
        close $channel
        lassign [run_script $::script [list imd3 -dir $folder level.txt level.txt]] code figures message
        puts "  $name: exit $code, $message"
        list $code [dict size $figures] [string match $pattern $message]
    } -result {1 0 1}
}

test spectrum-table-missing {an absent table is refused} -body {
    set folder [scratch spectrum/missing]
    lassign [run_script $::script [list imd3 -dir $folder low.txt high.txt]] code figures message
    list $code [string match "*table '*low.txt' is missing or cannot be read" $message]
} -result {1 1}

test spectrum-no-folder {neither SIGNOFF_DIR nor -dir is refused} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set result [run_script $::script {imd3 low.txt high.txt}]
    array set ::env $saved
    lassign $result code figures message
    list $code [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

# two-tone figures from known lines
proc two_tone_case {name low high} {
    set folder [scratch spectrum/$name]
    two_tone_table [file join $folder low.txt] {*}$low
    two_tone_table [file join $folder high.txt] {*}$high
    set result [run_script $::script [list imd3 -dir $folder high.txt low.txt]]
    lassign $result code figures message
    puts "  $name: exit $code, [join [lmap {figure value} $figures {list $figure $value}] {, }] $message"
    return $result
}

test spectrum-imd3-interpolated {levels at -1 and +1 dBm give the product midway, in either file order} -body {
    lassign [two_tone_case interpolated {-1 -40 -40} {1 -38 -38}] code figures
    list $code [near $figures imd3_dbc -39 1e-3] [near $figures asym_db 0 1e-3] [near $figures oip3_dbm 19.5 1e-3] \
        [near $figures level1_tone_dbm -1 1e-3] [near $figures level2_lower_dbc -38 1e-3]
} -result {0 ok ok ok ok ok}

test spectrum-imd3-lower-worse {a lower product 2 dB above the upper one gives an asymmetry of 2 dB} -body {
    lassign [two_tone_case lower_worse {-1 -38 -40} {1 -36 -38}] code figures message output
    list $code [near $figures imd3_dbc -37 1e-3] [near $figures asym_db 2 1e-3] [near $figures lower_dbc -37 1e-3] \
        [string match "*the lower product is the worse*" $output]
} -result {0 ok ok ok 1}

test spectrum-imd3-upper-worse {an upper product 2 dB above the lower one gives an asymmetry of 2 dB} -body {
    lassign [two_tone_case upper_worse {-1 -40 -38} {1 -38 -36}] code figures message output
    list $code [near $figures imd3_dbc -37 1e-3] [near $figures asym_db 2 1e-3] [near $figures upper_dbc -37 1e-3] \
        [string match "*the upper product is the worse*" $output]
} -result {0 ok ok ok 1}

foreach {name low high pattern} {
    below {-3 -40 -40} {-0.5 -38 -38} {*give -3.000 and -0.500 dBm per tone, which do not bracket 0.0 dBm}
    above {0.5 -40 -40} {3 -38 -38} {*give 0.500 and 3.000 dBm per tone, which do not bracket 0.0 dBm}
    close {-0.2 -40 -40} {0.2 -38 -38} {*too close to interpolate}
    close_just {-0.22 -40 -40} {0.23 -38 -38} {*too close to interpolate}
    apart {-4 -40 -40} {3 -38 -38} {*more than 6 dB apart}
    apart_just {-3.05 -40 -40} {3 -38 -38} {*more than 6 dB apart}
    below_just {-1 -40 -40} {-0.01 -38 -38} {*which do not bracket 0.0 dBm}
    above_just {0.01 -40 -40} {1 -38 -38} {*which do not bracket 0.0 dBm}
} {
    test spectrum-imd3-$name "levels $name 0 dBm are refused" -body {
        lassign [two_tone_case $name $low $high] code figures message
        list $code [dict exists $figures imd3_dbc] [string match $pattern $message]
    } -result {1 0 1}
}

test spectrum-imd3-near-limits {levels 0.55 dB apart, 5.95 dB apart or 0.01 dB either side of 0 dBm are accepted} -body {
    set result {}
    foreach {name low high} {
        narrow {-0.27 -40 -40} {0.28 -38 -38}
        wide {-2.95 -40 -40} {3 -38 -38}
        lower_near {-0.01 -40 -40} {1 -38 -38}
        upper_near {-1 -40 -40} {0.01 -38 -38}
    } {
        lassign [two_tone_case $name $low $high] code figures
        lappend result $code [dict exists $figures imd3_dbc]
    }
    set result
} -result {0 1 0 1 0 1 0 1}

test spectrum-imd3-leaking-record {a two-tone record of 9991 points is refused} -body {
    set folder [scratch spectrum/leaking]
    two_tone_table [file join $folder low.txt] -1 -40 -40 9991
    two_tone_table [file join $folder high.txt] 1 -38 -38 9991
    lassign [run_script $::script [list imd3 -dir $folder low.txt high.txt]] code figures message
    puts "  leaking: exit $code, $message"
    list $code [string match "*holds 388.6110 cycles of 1.945e+09 Hz, not a whole number" $message]
} -result {1 1}

test spectrum-imd3-one-table {one level is refused} -body {
    set folder [scratch spectrum/one]
    two_tone_table [file join $folder low.txt] -1 -40 -40
    lassign [run_script $::script [list imd3 -dir $folder low.txt]] code figures message
    list $code [string match "*usage:*" $message]
} -result {1 1}

# power-sweep figures from known steps
proc sweep_case {name steps gain {late_db 0} {late_output_db 0}} {
    set folder [scratch spectrum/$name]
    staircase_table [file join $folder tran.txt] $steps $late_db $late_output_db
    ac_table [file join $folder ac.txt] $gain
    set result [run_script $::script [list p1db -dir $folder 25.641026e-9 10.25641e-9 tran.txt ac.txt]]
    lassign $result code figures message
    puts "  $name: exit $code, [join [lmap {figure value} $figures {list $figure $value}] {, }] $message"
    lappend result $folder
}

test spectrum-p1db-interpolated {compression of 0.5 and 1.5 dB at 10.5 and 11.5 dBm gives 11 dBm, and its step's span} -body {
    lassign [sweep_case interpolated {{-20 0} {-10 10} {-9 10.5} {-7 11.5} {-3 13}} 20] code figures message output folder
    set channel [open [file join $folder p1db_drive.txt]]
    set span [string trim [read $channel]]
    close $channel
    list $code [near $figures op1db_dbm 11 1e-3] [near $figures ip1db_dbm -8.0 1e-3] [near $figures gain_ss_db 20 1e-6] \
        [near $figures gain_first_step_db 20 1e-3] $span
} -result {0 ok ok ok ok {7.692308e-08 1.025481e-07}}

test spectrum-p1db-exact-step {compression of exactly 1 dB at a step gives that step} -body {
    lassign [sweep_case exact_step {{-20 -10} {-10 -0.5} {-5 4} {0 8}} 10] code figures
    list $code [near $figures op1db_dbm 4 1e-3]
} -result {0 ok}

foreach {name steps gain late pattern} {
    compressed_first {{-20 -11.5} {-10 -2} {0 7}} 10 0 {*the first step is already 1.500 dB compressed}
    never {{-20 -10} {-10 0} {0 9.5}} 10 0 {*the last step reaches 9.500 dBm with 0.500 dB of compression, short of 1.0 dB}
    falling {{-20 -10} {-22 -12} {0 9}} 10 0 {*step 2: the drive of -22.000 dBm does not rise from -20.000 dBm}
    changing {{-20 -10} {-10 0} {0 8}} 10 0.5 {*step 3: the drive changes by 0.500 dB within its window, more than 0.01 dB}
    changing_just {{-20 -10} {-10 0} {0 8}} 10 0.012 {*step 3: the drive changes by 0.012 dB within its window, more than 0.01 dB}
    changing_down {{-20 -10} {-10 0} {0 8}} 10 -0.012 {*step 3: the drive changes by -0.012 dB within its window, more than 0.01 dB}
    rising_slowly {{-20 -10} {-19.95 -9.95} {0 9}} 10 0 {*step 2: the drive of -19.950 dBm does not rise from -20.000 dBm}
    compressed_just {{-20 -11.01} {-10 -2} {0 7}} 10 0 {*the first step is already 1.010 dB compressed}
    two_steps {{-20 -10} {-10 -1}} 10 0 {*holds 2 steps of 25.641026e-9 s, and three at least are needed}
} {
    test spectrum-p1db-$name "a staircase that is $name is refused" -body {
        lassign [sweep_case $name $steps $gain $late] code figures message
        list $code [dict exists $figures op1db_dbm] [string match $pattern $message]
    } -result {1 0 1}
}

test spectrum-p1db-near-limits {a drive that changes by 0.008 dB in its window, rises by 0.15 dB and starts 0.99 dB compressed is accepted} -body {
    lassign [sweep_case near_limits {{-20 -10.99} {-19.85 -11} {-10 -2}} 10 0.008] code figures
    list $code [near $figures op1db_dbm -10.99 0.01]
} -result {0 ok}

test spectrum-p1db-settled {an output that moves by 0.04 dB within the last window counts as settled} -body {
    lassign [sweep_case settled {{-20 -10} {-10 -0.5} {-5 4} {0 8}} 10 0 0.04] code figures
    list $code [near $figures op1db_dbm 4 1e-3]
} -result {0 ok}

foreach late {0.06 -0.06} {
    test spectrum-p1db-unsettled-$late "an output that moves by $late dB within the last window is refused" -body {
        lassign [sweep_case unsettled$late {{-20 -10} {-10 -0.5} {-5 4} {0 8}} 10 0 $late] code figures message
        list $code [dict exists $figures op1db_dbm] \
            [string match "*step 4: the output moves by $late* dB within its window, more than 0.05 dB, so it has not settled" $message]
    } -result {1 0 1}
}

test spectrum-p1db-real-ac {an AC table of real columns is refused} -body {
    set folder [scratch spectrum/real_ac]
    staircase_table [file join $folder tran.txt] {{-20 -10} {-10 0} {0 8}}
    write_table [file join $folder ac.txt] {frequency v(s) v(p2)} {{1.95e9 1.0 3.0}}
    lassign [run_script $::script [list p1db -dir $folder 25.641026e-9 10.25641e-9 tran.txt ac.txt]] code figures message
    list $code [string match "*holds real columns where complex v(s) and v(p2) are needed" $message]
} -result {1 1}

test spectrum-p1db-window-misfit {a window longer than its step is refused} -body {
    set folder [scratch spectrum/misfit]
    staircase_table [file join $folder tran.txt] {{-20 -10} {-10 0} {0 8}}
    ac_table [file join $folder ac.txt] 10
    lassign [run_script $::script [list p1db -dir $folder 10.25641e-9 25.641026e-9 tran.txt ac.txt]] code figures message
    list $code [string match "*does not fit in a step*" $message]
} -result {1 1}

# bench copies for the hand check
# A planted bug is a patch applied to the copy, never to the product.
proc bench_copy {name patches} {
    set folder [scratch spectrum/hand/$name]
    file mkdir [file join $folder checks] [file join $folder benches]
    file copy [file join $::root checks spectrum.tcl] [file join $folder checks spectrum.tcl]
    foreach bench {imd3 p1db} {
        file copy [file join $::root benches $bench.sp] [file join $folder benches $bench.sp]
    }
    foreach patch $patches {
        set status [catch {exec patch -s -p1 -d $folder -i [file join $::cases $patch] 2>@1} output]
        if {$status} {error "patch $patch did not apply: $output"}
    }
    return $folder
}

# the bench deck with the cubic in place of the cell and its fixture
# Each line that names the cell, its supply or its fixture must be there.
proc hand_deck {folder bench a3 {edits {}}} {
    set channel [open [file join $folder benches $bench.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set dropped {}
    set kept [list [lindex $lines 0] \
        "RIN p1 0 50" \
        "BCUBIC p2 0 V = $::a1 * v(p1) + ($a3) * v(p1) * v(p1) * v(p1)"]
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -inline {^\S*} $line] 0]]
        if {$word in {vdd iref xdut xfix .nodeset}} {
            lappend dropped $word
            continue
        }
        foreach {pattern replacement} $edits {
            regsub -- $pattern $line $replacement line
        }
        lappend kept $line
    }
    if {[lsort $dropped] ne {.nodeset iref vdd xdut xfix}} {
        error "bench $bench has these cell lines: [lsort $dropped]"
    }
    set run [file join $folder run]
    file mkdir $run
    ::bocsize::ngspice $run $bench [join $kept \n]
}

# closed forms of the cubic, amplitudes at the port, powers into 50 ohm
proc cubic_lines {a3 lower upper} {
    set a1 $::a1
    list [expr {$a1 * $lower + $a3 * (0.75 * $lower ** 3 + 1.5 * $lower * $upper ** 2)}] \
        [expr {$a1 * $upper + $a3 * (0.75 * $upper ** 3 + 1.5 * $upper * $lower ** 2)}] \
        [expr {0.75 * abs($a3) * $lower ** 2 * $upper}] [expr {0.75 * abs($a3) * $lower * $upper ** 2}]
}

# dBc of each product against the mean tone, at a source amplitude per tone
# The lower tone is split_db above the upper one, their mean in dB unchanged.
proc cubic_dbc {a3 amplitude split_db} {
    set lower [expr {$amplitude / 2.0 * pow(10, $split_db / 40.0)}]
    set upper [expr {$amplitude / 2.0 * pow(10, -$split_db / 40.0)}]
    lassign [cubic_lines $a3 $lower $upper] tone1 tone2 lower upper
    set tone [expr {([::spectrum::dbm $tone1 50] + [::spectrum::dbm $tone2 50]) / 2.0}]
    list $tone [expr {[::spectrum::dbm $lower 50] - $tone}] [expr {[::spectrum::dbm $upper 50] - $tone}]
}

# the same at 0 dBm per tone, by bisection on the drive
proc cubic_at_target {a3 split_db} {
    set low 0.0
    set high 0.5
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [cubic_dbc $a3 $middle $split_db] 0] < 0} {set low $middle} else {set high $middle}
    }
    cubic_dbc $a3 $middle $split_db
}

# output at 1 dB of compression
proc cubic_p1db {a3} {
    set amplitude [expr {sqrt((1 - pow(10, -0.05)) * 4.0 / 3.0 * $::a1 / abs($a3))}]
    ::spectrum::dbm [expr {$::a1 * $amplitude * pow(10, -0.05)}] 50
}

# hand check of the two-tone bench
# Returns what misses the closed form by more than 0.2 dB, or the refusal.
proc hand_imd3 {name a3 split_db patches} {
    set folder [bench_copy $name $patches]
    set edits {}
    if {$split_db != 0} {
        set lower [expr {pow(10, $split_db / 40.0)}]
        set upper [expr {pow(10, -$split_db / 40.0)}]
        set edits [list {^VT1 s1 0 } "ESCALE1 s1 0 t1 0 $lower\nVT1 t1 0 " \
            {^VT2 s s1 } "ESCALE2 s s1 t2 s1 $upper\nVT2 t2 s1 "]
    }
    set log [hand_deck $folder imd3 $a3 $edits]
    if {![regexp {tone amplitudes (\S+) and (\S+) V} $log -> low high]} {
        return "no tone amplitudes in the log"
    }
    set run [file join $folder run]
    lassign [run_script [file join $folder checks spectrum.tcl] [list imd3 -dir $run imd3_low.txt imd3_high.txt]] code figures message
    puts "  $name: exit $code, [join [lmap {figure value} $figures {list $figure $value}] {, }] $message"
    if {$code != 0} {return [list refused $message]}

    # compare each level and the target
    set wrong {}
    foreach number {1 2} amplitude [list $low $high] {
        lassign [cubic_dbc $a3 $amplitude $split_db] tone lower upper
        foreach {figure value} [list tone_dbm $tone lower_dbc $lower upper_dbc $upper] {
            set verdict [near $figures level${number}_$figure $value 0.2]
            if {$verdict ne "ok"} {lappend wrong $verdict}
        }
    }
    lassign [cubic_at_target $a3 $split_db] tone lower upper
    set worse [expr {max($lower, $upper)}]
    foreach {figure value} [list lower_dbc $lower upper_dbc $upper imd3_dbc $worse \
        asym_db [expr {abs($upper - $lower)}] oip3_dbm [expr {-$worse / 2.0}]] {
        set verdict [near $figures $figure $value 0.2]
        if {$verdict ne "ok"} {lappend wrong $verdict}
    }
    return $wrong
}

# hand check of the power-sweep bench
proc hand_p1db {name a3 patches} {
    set folder [bench_copy $name $patches]
    hand_deck $folder p1db $a3
    set run [file join $folder run]
    lassign [run_script [file join $folder checks spectrum.tcl] \
        [list p1db -dir $run 25.641026e-9 10.25641e-9 p1db_tran.txt p1db_ac.txt]] code figures message
    puts "  $name: exit $code, [join [lmap {figure value} $figures {list $figure $value}] {, }] $message"
    if {$code != 0} {return [list refused $message]}
    set wrong {}
    foreach {figure value} [list gain_ss_db [expr {20 * log10($::a1)}] op1db_dbm [cubic_p1db $a3]] {
        set verdict [near $figures $figure $value 0.2]
        if {$verdict ne "ok"} {lappend wrong $verdict}
    }
    return $wrong
}

test spectrum-hand-imd3-weak {the two-tone bench on the weak cubic agrees with its closed form within 0.2 dB} -body {
    hand_imd3 weak $::weak 0 {}
} -result {}

test spectrum-hand-imd3-strong {the two-tone bench on the strong cubic agrees with its closed form within 0.2 dB} -body {
    hand_imd3 strong $::strong 0 {}
} -result {}

test spectrum-hand-imd3-lower-tone {a lower tone 2 dB above the upper one puts the lower product 2 dB above, as its closed form gives} -body {
    hand_imd3 lower_tone $::strong 2 {}
} -result {}

test spectrum-hand-imd3-upper-tone {an upper tone 2 dB above the lower one puts the upper product 2 dB above, as its closed form gives} -body {
    hand_imd3 upper_tone $::strong -2 {}
} -result {}

test spectrum-hand-p1db {the power-sweep bench on the weak cubic agrees with its closed form within 0.2 dB} -body {
    hand_p1db weak_sweep $::weak {}
} -result {}

# planted bugs that the hand check must catch
test spectrum-planted-record-shifted {a record that starts 10 ns late is refused} -body {
    lassign [hand_imd3 record_shifted $::strong 0 record_shifted.patch] verdict message
    list $verdict [string match "*not a whole number*" $message]
} -result {refused 1}

test spectrum-planted-leaking {a record that starts 10 ns late, with the coherence guard removed, misses the closed form} -body {
    expr {[llength [hand_imd3 leaking $::strong 0 {record_shifted.patch guard_removed.patch}]] > 0}
} -result 1

test spectrum-planted-linear-grid {records resampled by linearize alone miss the closed form of the strong cubic} -body {
    hand_imd3 linear_grid $::strong 0 linear_grid.patch
} -match glob -result {*imd3_dbc*}

test spectrum-planted-products-swapped {swapped product frequencies fail the hand check of unequal tones} -body {
    expr {[llength [hand_imd3 products_swapped $::strong 2 products_swapped.patch]] > 0}
} -result 1

test spectrum-planted-power-in-volts-imd3 {a power without its factor of 2 fails the two-tone hand check} -body {
    expr {[llength [hand_imd3 volts_imd3 $::strong 0 power_in_volts.patch]] > 0}
} -result 1

test spectrum-planted-power-in-volts-p1db {a power without its factor of 2 fails the power-sweep hand check} -body {
    expr {[llength [hand_p1db volts_p1db $::weak power_in_volts.patch]] > 0}
} -result 1

cleanupTests
