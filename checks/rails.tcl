# Operating-point rails check

# Every node of a true operating point lies between ground and the supply.
# Newton can settle on a false point far outside, and such a run is refused.
source [file join [file dirname [info script]] device_voltages.tcl]

namespace eval ::rails {
    variable margin 0.1
}

proc ::rails::fail {message} {
    return -code error -errorcode RAILS $message
}

# read the first point
proc ::rails::first_point {header} {
    set path [dict get $header path]
    if {[dict get $header format] eq "ASCII"} {
        return [lindex [::voltages::ascii_points $header] 0]
    }
    ::voltages::check_binary $header
    set variables [dict get $header variables]
    set data [read [dict get $header channel] [expr {$variables * 8}]]
    binary scan $data q$variables values
    foreach value $values {
        if {[catch {expr {abs($value) == Inf}} infinite] || $infinite} {
            fail "raw file '$path' holds a value at its first point that is not a finite number"
        }
    }
    return $values
}

# check every node against the rails
# OSDI branch currents are listed as voltages named #flow(...), so they are
# left out.
proc ::rails::check {path supply} {
    variable margin
    set header [::voltages::raw_header $path]
    try {
        set values [first_point $header]
    } finally {
        close [dict get $header channel]
    }

    set nodes {}
    set number -1
    foreach entry [dict get $header names] {
        incr number
        lassign $entry name type
        if {$type ne "voltage" || [string first #flow( $name] >= 0} continue
        regexp {^v\((.+)\)$} $name -> name
        dict set nodes $name [lindex $values $number]
    }
    if {![dict exists $nodes $supply]} {fail "raw file '$path' has no node $supply, so the supply rail is unknown"}
    set top [dict get $nodes $supply]
    if {$top <= 0} {fail "raw file '$path' holds $supply at [format %.4g $top] V at its first point, so there are no rails to check"}

    # find the lowest, the highest and the furthest outside
    set low {}
    set high {}
    set outside {}
    dict for {node value} $nodes {
        if {[llength $low] == 0 || $value < [lindex $low 1]} {set low [list $node $value]}
        if {[llength $high] == 0 || $value > [lindex $high 1]} {set high [list $node $value]}
        set excess [expr {max(-$value, $value - $top)}]
        if {$excess > $margin} {
            lappend outside $node
            if {[llength $outside] == 1 || $excess > [lindex $worst 2]} {set worst [list $node $value $excess]}
        }
    }

    set span [format "0 to %.4g V, with a margin of %.4g V" $top $margin]
    if {[llength $outside] > 0} {
        lassign $worst node value
        fail [format "a false operating point in %s: %d of %d nodes lie outside %s, the furthest %s at %.4g V" \
            $path [llength $outside] [dict size $nodes] $span $node $value]
    }
    set noun [expr {[dict size $nodes] == 1 ? "node" : "nodes"}]
    return [format "%d %s within %s at the first point of %s, lowest %s at %.4g V, highest %s at %.4g V" \
        [dict size $nodes] $noun $span $path [lindex $low 0] [lindex $low 1] [lindex $high 0] [lindex $high 1]]
}

proc ::rails::main {arguments} {
    set folder ""
    set supply vdd
    while {[lindex $arguments 0] in {-dir -supply}} {
        set option [lindex $arguments 0]
        if {[llength $arguments] < 2} {fail "$option needs a value"}
        if {$option eq "-dir"} {set folder [lindex $arguments 1]} else {set supply [string tolower [lindex $arguments 1]]}
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1} {
        fail "usage: tclsh checks/rails.tcl ?-dir FOLDER? ?-supply NODE? RAWFILE"
    }
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            fail "SIGNOFF_DIR is not set and no -dir FOLDER is given, so there is no run folder"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {[catch {check [file join $folder [lindex $arguments 0]] $supply} result options]} {
        if {[dict get $options -errorcode] in {RAILS VOLTAGES}} {fail $result}
        return -options $options $result
    }
    puts "rails: $result"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::rails::main $::argv} message]} {
        puts "rails: $message"
        puts stderr "rails: $message"
        exit 1
    }
}
