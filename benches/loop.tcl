# Bias loop phase margin

source [file join [file dirname [file normalize [info script]]] .. lib bocsize loopgain.tcl]

# read the probe table
# The deck writes without wr_vecnames, so a header line fails the read.
proc ::loop::read_table {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "'$path' is missing or cannot be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set rows {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 7} {
            error "$path line $line_number: [llength $fields] numbers where 7 are expected (frequency, then v(x), v(y) and i(VPRB) as real and imaginary parts)"
        }
        set row {}
        foreach field $fields {
            if {![regexp "^$number\$" $field] || [catch {expr {double($field)}} value] || abs($value) == Inf} {
                error "$path line $line_number: '$field' is not a finite number"
            }
            lappend row $value
        }
        set frequency [lindex $row 0]
        if {$frequency <= 0} {
            error "$path line $line_number: frequency [lindex $fields 0] is not positive"
        }
        if {[llength $rows] > 0 && $frequency <= [lindex $rows end 0]} {
            error "$path line $line_number: frequency [hertz $frequency] does not rise above [hertz [lindex $rows end 0]] of the row before"
        }
        lappend rows $row
    }

    if {[llength $rows] == 0} {error "$path holds no data rows"}
    if {[llength $rows] < 20} {error "$path holds [llength $rows] data rows, and at least 20 are needed"}
    return $rows
}

# form Tv and Ti
# i(VPRB) flows from vbob through the probe to voab, so the load side takes
# -i(VPRB) and the op-amp side delivers -i(VPRB) - 1 of the injected 1 A.
proc ::loop::gains {row} {
    lassign $row frequency vxr vxi vyr vyi ir ii
    lassign [cdiv [list $vxr $vxi] [list $vyr $vyi] v(y) $frequency] re im
    set voltage [list [expr {-$re}] [expr {-$im}]]
    lassign [cdiv [list [expr {1 + $ir}] $ii] [list $ir $ii] i(VPRB) $frequency] re im
    set current [list [expr {-$re}] [expr {-$im}]]
    list $voltage $current
}

# combine into T
proc ::loop::combine {rows} {
    set loop {}
    foreach row $rows {
        set frequency [lindex $row 0]
        lassign [gains $row] voltage current
        lappend loop [list $frequency {*}[tian $voltage $current $frequency]]
    }
    return $loop
}

proc ::loop::main {arguments} {
    if {[llength $arguments] > 1} {
        error "one folder at most is taken, not [llength $arguments] arguments"
    }
    set named [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""}]
    if {$named && [llength $arguments] == 1} {
        error "SIGNOFF_DIR ($::env(SIGNOFF_DIR)) and the folder argument ([lindex $arguments 0]) are both given; give one"
    } elseif {$named} {
        set folder $::env(SIGNOFF_DIR)
    } elseif {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } else {
        error "SIGNOFF_DIR is not set and no folder was given (tclsh benches/loop.tcl FOLDER)"
    }

    # read and combine
    set path [file join $folder loop.txt]
    set rows [read_table $path]
    puts "loop: [llength $rows] rows from [hertz [lindex $rows 0 0]] to [hertz [lindex $rows end 0]] in $path"
    set loop [combine $rows]
    set phases [unwrap $loop]

    # find the crossing and its margin
    set crossing [crossing $loop $phases]
    lassign $crossing frequency phase index count
    puts "loop: |T| falls through 1 [expr {$count == 1 ? "once" : "$count times"}], and the last fall at [hertz $frequency] is read"
    set margin [margin $loop $phases $crossing]

    puts "pm_deg = [format %.3f $margin]"
    puts "ugf_mhz = [format %.6g [expr {$frequency / 1e6}]]"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::loop::main $::argv} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
