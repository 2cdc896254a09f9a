# Operating-point rails check
source [file join [file dirname [info script]] common.tcl]

set ::script [file join $::root checks rails.tcl]

# write the header of a raw file
proc header_text {variables points} {
    set text "Title: * rails case\nPlotname: Operating Point\nFlags: real\n"
    append text "No. Variables: [llength $variables]\nNo. Points: [llength $points]\nVariables:\n"
    set index 0
    foreach variable $variables {
        lassign $variable name type
        append text "\t$index\t$name\t$type\n"
        incr index
    }
    return $text
}

# write an ASCII raw file
proc raw_file {folder variables points {file case.raw}} {
    set text "[header_text $variables $points]Values:\n"
    set number 0
    foreach point $points {
        append text " $number"
        foreach value $point {append text "\t$value\n"}
        append text "\n"
        incr number
    }
    set path [file join $folder $file]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# write the same as a binary raw file
proc binary_file {folder variables points {file case.raw}} {
    set text "[header_text $variables $points]Binary:\n"
    set numbers {}
    foreach point $points {lappend numbers {*}$point}
    set path [file join $folder $file]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel "$text[binary format q* $numbers]"
    close $channel
    return $path
}

# run the check
proc run_rails {arguments {folder ""}} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {set ::env(SIGNOFF_DIR) $folder}
    set status [catch {exec [info nameofexecutable] $::script {*}$arguments 2>@1} output options]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {error "the check did not run: $output"}
        regsub {\nchild process exited abnormally$} $output {} output
    }
    puts "  exit $code: [lindex [split [string trim $output] \n] 0]"
    return [list $code $output]
}

# check one operating point
proc rails_case {name values {writer raw_file}} {
    set folder [scratch rails/$name]
    set variables {{v(vdd) voltage} {v(a) voltage} {v(xdut.b) voltage}}
    $writer $folder $variables [list [concat 3.3 $values]]
    run_rails [list -dir $folder case.raw]
}

# check each rail from both sides
foreach {name values code} {
    inside        {0.0 1.0}       0
    above_inside  {3.39 1.0}      0
    above_past    {3.41 1.0}      1
    below_inside  {1.0 -0.09}     0
    below_past    {1.0 -0.11}     1
} {
    test rails-$name "a node at [join $values { and }] V against 3.3 V gives exit $code" -body {
        lindex [rails_case $name $values] 0
    } -result $code
}

test rails-binary "a binary raw file gives the verdicts of the ASCII one" -body {
    lmap {name values} {binary_inside {3.39 -0.09} binary_past {3.41 1.0}} {
        lindex [rails_case $name $values binary_file] 0
    }
} -result {0 1}

test rails-report "a pass names the lowest and the highest node" -body {
    lindex [rails_case report {0.25 2.5}] 1
} -match glob -result {rails: 3 nodes within 0 to 3.3 V, with a margin of 0.1 V at the first point of */case.raw, lowest a at 0.25 V, highest vdd at 3.3 V}

# name the lowest and the highest in both orders
foreach {name values lowest highest} {
    lowest_first  {0.25 2.5}  {a at 0.25 V}      {vdd at 3.3 V}
    lowest_second {2.5 0.25}  {xdut.b at 0.25 V} {vdd at 3.3 V}
    highest_first {3.35 1.0}  {xdut.b at 1 V}    {a at 3.35 V}
    highest_second {1.0 3.35} {a at 1 V}         {xdut.b at 3.35 V}
} {
    test rails-$name "nodes at [join $values { and }] V give lowest $lowest and highest $highest" -body {
        lassign [rails_case $name $values] code output
        list $code [string match "*lowest $lowest, highest $highest" [string trim $output]]
    } -result {0 1}
}

# name the furthest node in both orders
foreach {name values furthest} {
    furthest_high {-0.5 4.5} {xdut.b at 4.5 V}
    furthest_low  {4.5 -1.5} {xdut.b at -1.5 V}
    furthest_first {-1.5 3.9} {a at -1.5 V}
} {
    test rails-$name "two nodes outside ([join $values { and }] V) name $furthest" -body {
        lassign [rails_case $name $values] code output
        list $code [string match "*2 of 3 nodes lie outside 0 to 3.3 V*the furthest $furthest" $output]
    } -result {1 1}
}

test rails-branch-currents "OSDI branch currents and plain vectors are not nodes" -body {
    set folder [scratch rails/branches]
    raw_file $folder {{v(vdd) voltage} {v(n.xdut.x7.nr1#flow(b_re1)) voltage} {idd_ma notype} {i(vdd) current}} {{3.3 -5.0 500.0 -1.0}}
    run_rails [list -dir $folder case.raw]
} -match glob -result {0 {rails: 1 node within*}}

test rails-first-point "only the first point of a transient record is the operating point" -body {
    set folder [scratch rails/transient]
    raw_file $folder {{time time} {v(vdd) voltage} {v(rfout) voltage}} {{0 3.3 3.3} {1e-9 3.3 6.0}} inside.raw
    raw_file $folder {{time time} {v(vdd) voltage} {v(rfout) voltage}} {{0 3.3 3.5} {1e-9 3.3 3.3}} outside.raw
    list [lindex [run_rails [list -dir $folder inside.raw]] 0] [lindex [run_rails [list -dir $folder outside.raw]] 0]
} -result {0 1}

test rails-supply-option "-supply names another rail" -body {
    set folder [scratch rails/supply]
    raw_file $folder {{v(vddb) voltage} {v(a) voltage}} {{2.0 2.05}}
    lmap arguments {{-supply VDDB case.raw} {case.raw}} {lindex [run_rails [concat -dir $folder $arguments]] 0}
} -result {0 1}

test rails-signoff-dir "the run folder comes from SIGNOFF_DIR" -body {
    set folder [scratch rails/signoff_dir]
    raw_file $folder {{v(vdd) voltage}} {{3.3}}
    lindex [run_rails case.raw $folder] 0
} -result 0

# refuse what cannot be checked
test rails-no-folder "no SIGNOFF_DIR and no -dir is refused" -body {
    run_rails case.raw
} -match glob -result {1 {rails: SIGNOFF_DIR is not set and no -dir FOLDER is given*}}

test rails-usage "a second raw file is refused with the usage" -body {
    run_rails {-dir . a.raw b.raw}
} -match glob -result {1 {rails: usage: tclsh checks/rails.tcl*}}

test rails-missing "a missing raw file is refused" -body {
    run_rails [list -dir [scratch rails/missing] case.raw]
} -match glob -result {1 {rails: raw file '*case.raw' is missing or cannot be read}}

test rails-no-supply "a raw file without the supply node is refused" -body {
    set folder [scratch rails/no_supply]
    raw_file $folder {{v(a) voltage}} {{1.0}}
    run_rails [list -dir $folder case.raw]
} -match glob -result {1 {*has no node vdd, so the supply rail is unknown}}

test rails-supply-off "a supply at 0 V is refused" -body {
    set folder [scratch rails/supply_off]
    raw_file $folder {{v(vdd) voltage} {v(a) voltage}} {{0.0 0.0}}
    run_rails [list -dir $folder case.raw]
} -match glob -result {1 {*holds vdd at 0 V at its first point, so there are no rails to check}}

test rails-garbled "a garbled header is refused" -body {
    set folder [scratch rails/garbled]
    set path [raw_file $folder {{v(vdd) voltage}} {{3.3}}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"No. Points: 1" "No. Points: one"} $text]
    close $channel
    run_rails [list -dir $folder case.raw]
} -match glob -result {1 {*gives no readable number of points}}

test rails-garbled-value "a value that is not a number is refused" -body {
    set folder [scratch rails/garbled_value]
    raw_file $folder {{v(vdd) voltage} {v(a) voltage}} {{3.3 1.0x}}
    run_rails [list -dir $folder case.raw]
} -match glob -result {1 {*'1.0x' at point 0 is not a finite number}}

test rails-truncated "a truncated binary file is refused" -body {
    set folder [scratch rails/truncated]
    set path [binary_file $folder {{v(vdd) voltage} {v(a) voltage}} {{3.3 1.0}}]
    set size [file size $path]
    set channel [open $path r+]
    chan truncate $channel [expr {$size - 4}]
    close $channel
    run_rails [list -dir $folder case.raw]
} -match glob -result {1 {*is truncated*}}

test rails-nan "a value that is not a number in a binary file is refused" -body {
    set folder [scratch rails/nan]
    binary_file $folder {{v(vdd) voltage} {v(a) voltage}} {{3.3 NaN}}
    run_rails [list -dir $folder case.raw]
} -match glob -result {1 {*holds a value at its first point that is not a finite number}}

# check a real operating point of ngspice
test rails-ngspice "an ngspice operating point of a divider passes with its nodes named" -body {
    set folder [scratch rails/ngspice]
    set channel [open [file join $folder run.sp] w]
    puts $channel "rails divider\nVDD vdd 0 3.3\nR1 vdd mid 1k\nR2 mid 0 2k\n.control\nop\nwrite op.raw\n.endc\n.end"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    if {$status} {error "ngspice failed: $output"}
    run_rails [list -dir $folder op.raw]
} -match glob -result {0 {rails: 2 nodes within 0 to 3.3 V*lowest mid at 2.2 V, highest vdd at 3.3 V}}

cleanupTests
