# Simulation decks

namespace eval ::bocsize::decks {
    # gain band and decade
    variable sweeps {band {lin 21 1.8e9 2.3e9} wide {dec 20 1e8 1e10}}
}

# corner header
proc ::bocsize::decks::corner_header {corner} {
    set spec [::bocsize::corner $corner]
    dict with spec {}
    return ".lib cornerMOSlv.lib $mos\n.lib cornerMOShv.lib $mos\n.lib cornerRES.lib $res\n.lib cornerCAP.lib $cap\n.temp $temp\n.param vdd=$vdd\n"
}

# Operating point and two-port Y of a fixture whose ports are V1 and V2
# (portnum 1 and 2). Probes are {name expression} pairs, printed after op.
proc ::bocsize::decks::admittance {folder title corner netlist fixture probes} {
    variable sweeps
    set deck "* $title at $corner\n[corner_header $corner]$netlist\n$fixture\n.control\nop\n"
    set names {}
    foreach {name expression} $probes {
        append deck "let p_$name = $expression\n"
        lappend names p_$name
    }
    append deck "print [join $names] > op.txt\nset wr_singlescale\n"

    # Y terms of each sweep
    dict for {file sweep} $sweeps {
        append deck "sp $sweep\n"
        set columns {}
        foreach term {1_1 1_2 2_1 2_2} {
            set name y[string map {_ {}} $term]
            append deck "let ${name}r = real(Y_$term)\nlet ${name}i = imag(Y_$term)\n"
            lappend columns ${name}r ${name}i
        }
        append deck "wrdata $file.txt $columns\n"
    }
    append deck ".endc\n.end\n"
    ::bocsize::ngspice $folder admittance $deck

    # read the results
    set printed [read_printed [file join $folder op.txt] [dict keys $probes]]
    set result [dict create dc $printed]
    dict for {file sweep} $sweeps {
        dict set result $file [read_y [file join $folder $file.txt]]
    }
    return $result
}

# read printed probes
proc ::bocsize::decks::read_printed {path names} {
    set values {}
    foreach line [split [::bocsize::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^p_([A-Za-z0-9_]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            ::bocsize::fail "unparsed line in $path: $line"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {::bocsize::fail "$path holds no value of $name"}
    }
    return $values
}

# read Y rows
proc ::bocsize::decks::read_y {path} {
    set rows {}
    foreach line [split [::bocsize::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[catch {llength $line} count] || $count != 9 || [catch {::tcl::mathop::+ {*}$line}]} {
            ::bocsize::fail "unparsed line in $path: $line"
        }
        lassign $line f a b c d e g h k
        lappend rows [list $f [list [list $a $b] [list $c $d] [list $e $g] [list $h $k]]]
    }
    if {[llength $rows] < 5} {::bocsize::fail "$path holds [llength $rows] frequencies"}
    return $rows
}
