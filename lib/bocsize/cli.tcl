# Command line

namespace eval ::bocsize {
    # command, state, synopsis, purpose
    variable commands {
        lut        {built "lut build|paths -dev DEVICE ?-corners LIST?" "gm/ID tables of one device, by default at the specification corners"}
        driver     {built "driver -cs DEVICE -cg DEVICE -vdd V -idd A ?-out FOLDER?  or  driver -views FOLDER" "cascode core, replica bias and match of the driver cell, written to build/cells unless -out is given"}
        tmodel     {planned "tmodel -L1 H -L2 H -k K -Q Q -C1 F -C2 F -f LIST" "transformer T-model of the reference paper"}
        interstage {planned "interstage -zg {RE IM} -L1 H -C1 F" "driver-to-main interstage match"}
        opamp      {built "opamp -topology two_stage|folded_cascode -load gatebias -pm DEG ?-out FOLDER?  or  opamp -views FOLDER" "bias op-amp, written to build/cells unless -out is given (folded_cascode is not built yet)"}
    }
    variable help_words {-h -help --help}
}

# user errors
proc ::bocsize::fail {message} {
    return -code error -errorcode {BOCSIZE USER} $message
}

proc ::bocsize::say {message} {
    puts stdout $message
    flush stdout
}

# read a SPICE number
proc ::bocsize::number {text {what value}} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set text [string trim $text]
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(f|p|n|u|m|k|meg|g|t)?$} $text -> mantissa suffix]} {
        fail "$what: '$text' is not a number"
    }
    if {[catch {expr {double($mantissa)}} value] || $value != $value || abs($value) > 1e300} {
        fail "$what: '$text' is out of range"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

# format with SI prefix
proc ::bocsize::engineering {value unit} {
    if {$unit in {"" C deg}} {return [string trim "[format %g $value] $unit"]}
    foreach {prefix factor} {T 1e12 G 1e9 M 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($value) >= $factor * 0.9999} {
            return "[format %g [expr {$value / $factor}]] $prefix$unit"
        }
    }
    return "[format %g $value] $unit"
}

# rejoin split brace lists
proc ::bocsize::rejoin {words} {
    set result {}
    set open ""
    foreach word $words {
        if {$open ne ""} {
            append open " $word"
            if {[string index $word end] eq "\}"} {
                lappend result [string range $open 1 end-1]
                set open ""
            }
        } elseif {[string index $word 0] eq "\{" && [string index $word end] ne "\}"} {
            set open $word
        } elseif {[string index $word 0] eq "\{" && [string index $word end] eq "\}" && [string length $word] > 1} {
            lappend result [string range $word 1 end-1]
        } else {
            lappend result $word
        }
    }
    if {$open ne ""} {fail "an option value opened with '\{' is not closed: $open"}
    return $result
}

# parse option pairs
# Each option's rule holds its kind (word, number, words, folder), a default or
# required, and for a number its unit, min and max.
proc ::bocsize::options {command spec arguments {usage ""} {notes ""}} {
    variable help_words
    set arguments [rejoin $arguments]
    foreach word $arguments {
        if {$word in $help_words} {
            return -code error -errorcode {BOCSIZE HELP} [help $command $spec $usage $notes]
        }
    }

    # take the defaults
    set result {}
    dict for {name rule} $spec {
        if {[dict exists $rule default]} {dict set result $name [dict get $rule default]}
    }

    # read the pairs
    set seen {}
    set known "-[join [dict keys $spec] {, -}]"
    for {set index 0} {$index < [llength $arguments]} {incr index 2} {
        set option [lindex $arguments $index]
        if {[string index $option 0] ne "-"} {
            fail "'$option' is not an option; options begin with '-' (known: $known)"
        }
        set name [string range $option 1 end]
        if {![dict exists $spec $name]} {
            fail "unknown option '$option' (known: $known)"
        }
        if {$name in $seen} {
            fail "$option is given twice"
        }
        lappend seen $name
        set rule [dict get $spec $name]
        if {$index + 1 >= [llength $arguments]} {
            fail "$option needs a value ([placeholder $rule])"
        }
        set value [lindex $arguments $index+1]
        if {[regexp {^-[A-Za-z]} $value]} {
            fail "$option needs a value ([placeholder $rule]), but the next word is the option '$value'"
        }
        dict set result $name [check_value $option $rule $value]
    }

    # required options
    dict for {name rule} $spec {
        if {[dict exists $rule required] && ![dict exists $result $name]} {
            fail "-$name is required ([placeholder $rule]); see 'bocsize $command -h'"
        }
    }
    return $result
}

proc ::bocsize::check_value {option rule value} {
    switch -- [dict get $rule kind] {
        number {
            set unit [expr {[dict exists $rule unit] ? [dict get $rule unit] : ""}]
            set value [number $value $option]
            if {[dict exists $rule min] && [dict exists $rule max]
                    && ($value < [dict get $rule min] || $value > [dict get $rule max])} {
                set hint ""
                if {[dict exists $rule example]} {set hint "; give [dict get $rule unit] with a SPICE suffix, as in [dict get $rule example]"}
                fail "$option: [engineering $value $unit] is outside [engineering [dict get $rule min] $unit] to [engineering [dict get $rule max] $unit]$hint"
            }
        }
        words {
            if {[catch {llength $value} count] || $count == 0} {
                fail "$option: expected a list of one or more words, got '$value'"
            }
        }
        word - folder {
            if {[string trim $value] eq ""} {
                fail "$option: the value is empty"
            }
            if {[dict exists $rule values] && $value ni [dict get $rule values]} {
                fail "$option: '$value' is not one of [join [dict get $rule values] {, }]"
            }
        }
        default {error "unknown option kind in spec of $option"}
    }
    return $value
}

proc ::bocsize::placeholder {rule} {
    if {[dict exists $rule placeholder]} {return [dict get $rule placeholder]}
    switch -- [dict get $rule kind] {
        number {return [dict get $rule unit]}
        words {return LIST}
        folder {return FOLDER}
        default {return WORD}
    }
}

# per-command help
proc ::bocsize::help {command spec usage {notes ""}} {
    variable commands
    if {$usage eq ""} {
        set usage "bocsize [lindex [dict get $commands $command] 1]"
    }
    set lines [list "usage: $usage" "" "bocsize $command: [lindex [dict get $commands $command] 2]" "" "options:"]
    dict for {name rule} $spec {
        set text [dict get $rule about]
        if {[dict get $rule kind] eq "number" && [dict exists $rule min]} {
            set unit [dict get $rule unit]
            append text ", [engineering [dict get $rule min] $unit] to [engineering [dict get $rule max] $unit]"
        }
        if {[dict exists $rule values]} {append text ", one of: [join [dict get $rule values] {, }]"}
        if {[dict exists $rule required]} {
            append text " (required)"
        } elseif {[dict exists $rule default]} {
            append text " (default: [dict get $rule default])"
        }
        lappend lines [format "  %-16s %s" "-$name [placeholder $rule]" $text]
    }
    lappend lines [format "  %-16s %s" "-h, --help" "print this help"]
    if {$notes ne ""} {lappend lines "" {*}[split $notes \n]}
    return [join $lines \n]
}

proc ::bocsize::usage {} {
    variable commands
    set lines {"usage: bocsize COMMAND ?-option value ...?" "" "commands:"}
    dict for {name entry} $commands {
        lassign $entry state synopsis purpose
        lappend lines "  $synopsis" "      $purpose[expr {$state eq "built" ? "" : " (not built yet)"}]"
    }
    lappend lines "" "Numbers take SPICE suffixes (25m is 0.025). Run 'bocsize COMMAND -h' for a command's options, units and defaults."
    return [join $lines \n]
}

proc ::bocsize::main {arguments} {
    variable commands
    variable help_words
    set command [lindex $arguments 0]
    if {$command in [list "" help {*}$help_words]} {
        puts [usage]
        return [expr {$command eq "" ? 2 : 0}]
    }
    try {
        if {![dict exists $commands $command]} {
            fail "unknown command '$command' (known: [join [dict keys $commands] {, }])"
        }
        lassign [dict get $commands $command] state synopsis
        if {$state ne "built"} {
            fail "the command is not built yet (planned: bocsize $synopsis)"
        }
        ::bocsize::command_$command {*}[lrange $arguments 1 end]
    } trap {BOCSIZE HELP} {text} {
        puts $text
        return 0
    } trap {BOCSIZE USER} {message} {
        puts stderr "bocsize $command: $message"
        return 1
    } on error {message} {
        puts stderr "bocsize $command: internal error: [lindex [split $message \n] 0]"
        if {[info exists ::env(BOCSIZE_TRACE)] && $::env(BOCSIZE_TRACE) ni {"" 0}} {puts stderr $::errorInfo}
        return 3
    }
    return 0
}

proc ::bocsize::round_to {value step} {
    expr {max($step, round($value / $step) * $step)}
}
