# Floating rppd bodies moved to their heads

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require bocsize

namespace eval ::bodies {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench benches/sp.sp
    variable figures {gain_min_db k_min delta_max mu_min gin_min_ms}
    variable changes {gain_min_db gain_change_db k_min k_change delta_max delta_change mu_min mu_change gin_min_ms gin_change_ms}

    # includes of the configuration
    variable includes {benches/fixture.sp cells/bocamp_match.spice}
}

# stop with a message
proc ::bodies::fail {message} {
    return -code error -errorcode {BODIES} $message
}

# report progress
proc ::bodies::say {message} {
    puts stdout "bodies: $message"
    flush stdout
}

# strip the piece suffix
proc ::bodies::net_of {node} {
    set index [string first __ $node]
    if {$index > 0} {set node [string range $node 0 $index-1]}
    return $node
}

proc ::bodies::base {node} {
    string tolower [net_of $node]
}

# format in fF
proc ::bodies::femtofarads {value} {
    format %.4g [expr {$value * 1e15}]
}

# join continuation lines
# Each statement keeps its physical lines, so that an untouched one is
# written back exactly as read.
proc ::bodies::statements {text} {
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index [string trimleft $line] 0] eq "+" && [llength $statements] > 0} {
            set last [lindex $statements end]
            dict append last text " [string range [string trimleft $line] 1 end]"
            dict lappend last lines $line
            lset statements end $last
            continue
        }
        lappend statements [dict create number $number text $line lines [list $line]]
    }
    return $statements
}

# read a positive value
proc ::bodies::value {path number text} {
    if {[catch {::bocsize::number $text} value] || $value <= 0} {
        fail "$path line $number: '$text' is not a positive capacitance or resistance"
    }
    return $value
}

# find bodies, resistors and capacitors
# A net is a body when an Rfloat line ties it to 0. Each scope is one
# subcircuit, with its own nets.
proc ::bodies::survey {path text} {
    set statements [statements $text]

    # split each statement once
    set scope ""
    set index -1
    foreach statement $statements {
        incr index
        set words [regexp -all -inline {\S+} [dict get $statement text]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {set scope [string tolower [lindex $words 1]]}
        lset statements $index [dict merge $statement [dict create words $words first $first scope $scope]]
        if {$first eq ".ends"} {set scope ""}
    }

    set bodies {}
    set resistors {}
    set names {}
    set index -1
    foreach statement $statements {
        incr index
        dict with statement {}
        set line $text
        if {$first eq "" || [string index $first 0] in {* . ;}} continue
        dict lappend names $scope $first

        # take a floating net
        if {[string match rfloat* $first]} {
            if {[llength $words] != 4 || [lindex $words 2] ne "0"} {
                fail "$path line $number: cannot read '$line' as 'RfloatN NET 0 VALUE'"
            }
            value $path $number [lindex $words 3]
            set net [string tolower [lindex $words 1]]
            if {[dict exists $bodies $scope $net]} {
                fail "$path line $number: floating net [lindex $words 1] has a second Rfloat line"
            }
            dict set bodies $scope $net [dict create name [lindex $words 1] number $number index $index capacitors {}]
            continue
        }

        # take an rppd instance
        if {[string index $first 0] eq "x"} {
            set model ""
            set position 0
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                set model $word
                incr position
            }
            if {[string tolower $model] ne "rppd"} continue
            if {$position != 4} {
                fail "$path line $number: cannot read '[lindex $words 0]' as an rppd with two heads and a body terminal"
            }
            lassign [lrange $words 1 3] head1 head2 terminal
            dict set resistors $scope $first [dict create name [lindex $words 0] number $number heads [list $head1 $head2] terminal $terminal]
        }
    }

    if {[dict size $bodies] == 0} {
        fail "$path holds no Rfloat line, so the extraction no longer leaves floating resistor bodies in the form this check reads"
    }

    # gather each body's capacitors
    # A body must touch nothing but capacitors and its own Rfloat line, or
    # moving its capacitance would change more than that.
    set index -1
    foreach statement $statements {
        incr index
        dict with statement {}
        set line $text
        if {$first eq ".subckt"} {
            set words [lrange $words 2 end]
        } elseif {$first eq "" || $first eq ".ends" || [string index $first 0] in {* ;}} {
            continue
        }
        if {![dict exists $bodies $scope]} continue
        set scoped [dict get $bodies $scope]
        set touched {}
        foreach word $words {
            set net [string tolower $word]
            if {[dict exists $scoped $net] && $net ni $touched} {lappend touched $net}
        }
        if {[llength $touched] == 0} continue
        if {[string match rfloat* $first] && $index == [dict get $scoped [lindex $touched 0] index]} continue
        if {[string index $first 0] ne "c" || [llength $words] != 4} {
            fail "$path line $number: floating net [dict get $scoped [lindex $touched 0] name] is on '$line', which is not a capacitor 'CNAME NODE NODE VALUE'"
        }
        lassign $words name node1 node2 amount
        if {[string tolower $node1] eq [string tolower $node2]} {
            fail "$path line $number: capacitor $name has both ends on $node1"
        }
        set capacitor [dict create name $name number $number index $index nodes [list $node1 $node2] value [value $path $number $amount]]
        foreach net $touched {
            dict set bodies $scope $net capacitors [list {*}[dict get $bodies $scope $net capacitors] $capacitor]
        }
    }

    return [dict create path $path statements $statements bodies $bodies resistors $resistors names $names]
}

# list a body's candidates
proc ::bodies::candidates {body resistors} {
    set reached {}
    set own [string tolower [dict get $body name]]
    foreach capacitor [dict get $body capacitors] {
        foreach node [dict get $capacitor nodes] {
            if {[string tolower $node] ne $own} {dict set reached [base $node] $node}
        }
    }
    set found {}
    dict for {key resistor} $resistors {
        lassign [dict get $resistor heads] head1 head2
        if {[dict exists $reached [base $head1]] && [dict exists $reached [base $head2]]} {
            lappend found $key
        }
    }
    return [list $found [dict keys $reached]]
}

# pair bodies with rppds
# A body whose heads' nets run beside another rppd's heads reaches two
# resistors. Such a body takes the one that no other body must take, and the
# check fails when that still leaves a choice.
proc ::bodies::assign {survey} {
    set path [dict get $survey path]
    set assignment {}
    set choices {}
    dict for {scope scoped} [dict get $survey bodies] {
        set resistors {}
        if {[dict exists $survey resistors $scope]} {set resistors [dict get $survey resistors $scope]}
        set open {}
        dict for {net body} $scoped {
            lassign [candidates $body $resistors] found reached
            if {[llength $found] == 0} {
                fail "$path line [dict get $body number]: floating net [dict get $body name] matches no rppd; it couples to [expr {[llength $reached] ? [join [lsort $reached] {, }] : {nothing}}], and no rppd has both heads among them"
            }
            dict set open $net $found
            dict set choices $scope $net $found
        }

        # take forced choices first
        set taken {}
        while {[dict size $open] > 0} {
            set forced {}
            dict for {net found} $open {
                if {[llength $found] == 1} {lappend forced $net}
            }
            if {[llength $forced] == 0} {
                set net [lindex [dict keys $open] 0]
                set names [lmap key [dict get $open $net] {dict get $resistors $key name}]
                fail "$path line [dict get $scoped $net number]: floating net [dict get $scoped $net name] matches more than one rppd ([join $names {, }]), each with both heads among the nets it couples to"
            }
            foreach net $forced {
                set key [lindex [dict get $open $net] 0]
                if {[dict exists $taken $key]} {
                    fail "$path line [dict get $resistors $key number]: rppd [dict get $resistors $key name] would take two floating nets, [dict get $scoped [dict get $taken $key] name] and [dict get $scoped $net name]"
                }
                dict set taken $key $net
                dict set assignment $scope $net $key
                dict unset open $net
            }
            dict for {net found} $open {
                set left {}
                set lost {}
                foreach key $found {
                    if {[dict exists $taken $key]} {lappend lost $key} else {lappend left $key}
                }
                if {[llength $left] == 0} {
                    set key [lindex $lost 0]
                    fail "$path line [dict get $resistors $key number]: rppd [dict get $resistors $key name] would take two floating nets, [dict get $scoped [dict get $taken $key] name] and [dict get $scoped $net name]"
                }
                dict set open $net $left
            }
        }
    }
    return [list $assignment $choices]
}

# split body capacitors
# A capacitor from the body to N becomes half its value from N to each head;
# the half that would join a head to itself is dropped, so a capacitor to a
# head leaves half its value across the resistor.
proc ::bodies::rewrite {survey assignment} {
    set replaced {}
    set dropped {}
    set moves {}
    set summary {}
    dict for {scope pairs} $assignment {
        set heads {}
        dict for {net key} $pairs {
            dict set heads $net [dict get $survey resistors $scope $key heads]
        }
        set used [lmap name [dict get $survey names $scope] {string tolower $name}]

        dict for {net key} $pairs {
            set body [dict get $survey bodies $scope $net]
            set resistor [dict get $survey resistors $scope $key]
            set terminal [base [dict get $resistor terminal]]
            set terminal_net [net_of [dict get $resistor terminal]]
            dict set dropped [dict get $body index] 1
            set count 0
            set total 0.0
            set grounded 0.0
            foreach capacitor [dict get $body capacitors] {
                incr count
                set value [dict get $capacitor value]
                set total [expr {$total + $value}]
                foreach node [dict get $capacitor nodes] {
                    if {[string tolower $node] ne $net && [base $node] eq $terminal} {
                        set grounded [expr {$grounded + $value}]
                    }
                }
            }
            dict set summary $scope $key [dict create resistor [dict get $resistor name] body [dict get $body name] heads [dict get $resistor heads] count $count total $total terminal $grounded terminal_net $terminal_net number [dict get $body number]]
        }

        # split each capacitor once
        # A capacitor between two bodies is listed under both, and splits
        # into four quarters between their heads.
        set done {}
        dict for {net key} $pairs {
            foreach capacitor [dict get $survey bodies $scope $net capacitors] {
                set index [dict get $capacitor index]
                if {[dict exists $done $index]} continue
                dict set done $index 1
                set ends {}
                foreach node [dict get $capacitor nodes] {
                    set lower [string tolower $node]
                    if {[dict exists $heads $lower]} {
                        lappend ends [lmap head [dict get $heads $lower] {list $head 0.5}]
                    } else {
                        lappend ends [list [list $node 1.0]]
                    }
                }
                set lines {}
                set part 0
                foreach first [lindex $ends 0] {
                    foreach second [lindex $ends 1] {
                        lassign $first node1 weight1
                        lassign $second node2 weight2
                        if {[string tolower $node1] eq [string tolower $node2]} continue
                        set name [dict get $capacitor name]_[incr part]
                        if {[string tolower $name] in $used} {
                            fail "[dict get $survey path] line [dict get $capacitor number]: the name $name for a split of [dict get $capacitor name] is taken"
                        }
                        lappend used [string tolower $name]
                        set value [expr {[dict get $capacitor value] * $weight1 * $weight2}]
                        lappend lines "$name $node1 $node2 [format %.10g $value]"
                        lappend moves [list $node1 $node2 $value]
                    }
                }
                dict set replaced $index $lines
            }
        }
    }

    # copy every other line unchanged
    set output {}
    set index -1
    foreach statement [dict get $survey statements] {
        incr index
        if {[dict exists $dropped $index]} continue
        if {[dict exists $replaced $index]} {
            lappend output {*}[dict get $replaced $index]
            continue
        }
        lappend output {*}[dict get $statement lines]
    }
    return [dict create text [join $output \n] summary $summary capacitors $moves]
}

# move one netlist
proc ::bodies::move {path} {
    set text [::bocsize::read_file $path]
    set survey [survey $path $text]
    lassign [assign $survey] assignment choices
    set moved [rewrite $survey $assignment]
    dict set moved assignment $assignment
    dict set moved choices $choices
    return $moved
}

# take the bench body
proc ::bodies::bench_lines {} {
    variable root
    variable bench
    set lines [split [::bocsize::read_file [file join $root $bench]] \n]
    if {[llength $lines] < 2} {fail "$bench holds no lines after its title"}
    return [join [lrange $lines 1 end] \n]
}

# find missing includes
proc ::bodies::missing_includes {header} {
    variable root
    variable includes
    set present {}
    foreach line [split [::bocsize::read_file $header] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"]+?)"?\s*$} $line -> file]} {
            lappend present [file normalize [file join $root $file]]
        }
    }
    set missing {}
    foreach file $includes {
        set full [file normalize [file join $root $file]]
        if {$full ni $present} {lappend missing $full}
    }
    return $missing
}

# write one deck
proc ::bodies::deck {title header extras netlist lines} {
    set deck "* $title\n.include \"[file normalize $header]\"\n"
    foreach file $extras {append deck ".include \"$file\"\n"}
    append deck ".include \"[file normalize $netlist]\"\n$lines\n"
}

# read a run log
proc ::bodies::read_log {path names} {
    set text [::bocsize::read_file $path]
    set figures {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|\merror:|^\s*fatal|could not find|failed!|interrupted|aborted|doanalyses} $line]} {
            fail "ngspice error in $path: [string trim $line]"
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && $name in $names} {
            if {[catch {::bocsize::number $value} number]} {
                fail "$path: $name reads '$value', which is not a number"
            }
            dict set figures $name $number
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {fail "$path holds no $name"}
    }
    return $figures
}

# run decks side by side
# setpriv asks the kernel to stop ngspice when this script is stopped, so a
# timed-out run leaves no simulator behind.
proc ::bodies::simulate {runs names} {
    if {[auto_execok ngspice] eq ""} {fail "ngspice is not on PATH"}
    if {[auto_execok setpriv] eq ""} {fail "setpriv is not on PATH"}
    set init "[::bocsize::read_file [::bocsize::spiceinit]]\nset num_threads=1\n"
    set saved [array get ::env]
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    set channels {}
    try {
        dict for {label run} $runs {
            lassign $run folder deck
            file delete -force $folder
            file mkdir $folder
            ::bocsize::write_file [file join $folder .spiceinit] $init
            ::bocsize::write_file [file join $folder run.sp] $deck
            cd $folder
            dict set channels $label [open |[list setpriv --pdeathsig KILL ngspice -b run.sp -o run.log 2>@1] r]
            cd $here
        }
    } finally {
        cd $here
        foreach key {PDK OMP_NUM_THREADS} {unset -nocomplain ::env($key)}
        array set ::env $saved
    }

    # collect the runs
    set statuses {}
    dict for {label channel} $channels {
        set output [read $channel]
        dict set statuses $label [list [catch {close $channel} message] $message $output]
    }
    set results {}
    dict for {label run} $runs {
        lassign [dict get $statuses $label] status message output
        set folder [lindex $run 0]
        if {$status} {
            set log [file join $folder run.log]
            set detail [string trim "$output $message"]
            if {[file isfile $log]} {catch {read_log $log $names} detail}
            fail "ngspice failed in $folder: [lindex [split $detail \n] 0]"
        }
        dict set results $label [read_log [file join $folder run.log] $names]
    }
    return $results
}

# say what moved where
proc ::bodies::describe {moved} {
    set lines {}
    dict for {scope resistors} [dict get $moved summary] {
        set place [expr {$scope eq "" ? "" : "$scope: "}]
        set order [lsort -stride 2 -index 1 -command {apply {{a b} {expr {[dict get $a number] - [dict get $b number]}}}} $resistors]
        foreach {key summary} $order {
            set body [dict get $summary body]
            set heads [join [dict get $summary heads] {, }]
            set total [femtofarads [dict get $summary total]]
            set terminal [femtofarads [dict get $summary terminal]]
            lappend lines "$place[dict get $summary resistor] (heads $heads) takes $body: [dict get $summary count] capacitors, $total fF moved, $terminal fF of it to [dict get $summary terminal_net], the net of its body terminal"
            foreach other [dict get $moved choices $scope [string tolower $body]] {
                if {$other eq $key} continue
                set owner [dict get $resistors $other]
                lappend lines "$place$body also reaches the heads of [dict get $owner resistor], which [dict get $owner body] takes as the only rppd left to it"
            }
        }
    }
    return $lines
}

# read a signoff setting
proc ::bodies::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; this bench runs under signoff with cell = \"bocamp_driver\""
    }
    return $::env($name)
}

proc ::bodies::main {} {
    variable figures
    variable changes

    # read the run's settings
    set corner [environment SIGNOFF_CORNER]
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    say "corner $corner, run folder $folder"
    say "header $header"
    say "netlist $netlist"

    # move the bodies
    set moved [move $netlist]
    foreach line [describe $moved] {say $line}
    set moved_netlist [file join $folder moved.spice]
    ::bocsize::write_file $moved_netlist [dict get $moved text]
    say "moved netlist $moved_netlist"

    # compose both decks
    set lines [bench_lines]
    set extras [missing_includes $header]
    foreach file $extras {say "the header lacks $file, so the decks include it"}
    set runs [dict create \
        unmodified [list [file join $folder unmodified] [deck "sp bench, unmodified extraction" $header $extras $netlist $lines]] \
        moved [list [file join $folder moved] [deck "sp bench, rppd bodies moved to their heads" $header $extras $moved_netlist $lines]]]

    # run and compare
    set start [clock milliseconds]
    set results [simulate $runs $figures]
    say "both runs took [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    set before [dict get $results unmodified]
    set after [dict get $results moved]
    say "unmodified: [join [lmap name $figures {format {%s %.6g} $name [dict get $before $name]}] {, }]"
    foreach {name change} $changes {
        set value [dict get $after $name]
        puts "$name = [format %.6g $value]"
        puts "$change = [format %.6g [expr {$value - [dict get $before $name]}]]"
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::bodies::main} message]} {
        puts stderr "bodies: $message"
        exit 1
    }
}
