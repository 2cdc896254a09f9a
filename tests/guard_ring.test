# Guard ring check
source [file join [file dirname [info script]] common.tcl]

set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}
# run the check
proc guard_ring {gds args} {
    lassign [layout_check guard_ring.py $gds {*}$args] code lines
    return [list $code [lindex $lines end]]
}

set base [scratch guard_ring]
puts "writing the test layouts into $base"
puts [exec $::python [file join $::tests cases guard_ring cases.py] $base 2>@1]

test guard-ring-closed {a closed ring around every active area passes} -body {
    guard_ring [file join $base ring_closed.gds]
} -result {0 {guard ring: bocamp_opamp: closed ptap ring encloses all 4 active areas}}

test guard-ring-gap {a ring cut by one grid step fails with the gap} -body {
    guard_ring [file join $base ring_gap.gds]
} -result {1 {guard ring: bocamp_opamp: the ptap ring has a gap at (20.000, 6.000)-(21.000, 6.005) um, its shapes span (-1.000, -1.000)-(21.000, 13.000) um}}

test guard-ring-outside {an active area one grid step outside the ring fails} -body {
    guard_ring [file join $base active_outside.gds]
} -result {1 {guard ring: bocamp_opamp: 1 of 5 active areas lie outside the ring, the first at (16.000, -3.000)-(18.000, -1.005) um}}

test guard-ring-top-only {the top cell's ring does not count for the op-amp} -body {
    list [guard_ring [file join $base top_ring_only.gds]] [guard_ring [file join $base top_ring_only.gds] case_top]
} -result {{1 {guard ring: bocamp_opamp: no closed ptap ring in its own hierarchy}} {0 {guard ring: case_top: closed ptap ring encloses all 3 active areas}}}

test guard-ring-tie-strip {a body tie strip inside the op-amp is no ring} -body {
    guard_ring [file join $base tie_strip_only.gds]
} -result {1 {guard ring: bocamp_opamp: no closed ptap ring in its own hierarchy}}

test guard-ring-no-contacts {a closed ring without contacts fails} -body {
    guard_ring [file join $base ring_no_contacts.gds]
} -result {1 {guard ring: bocamp_opamp: the closed ptap ring at (-1.000, -1.000)-(21.000, 13.000) um carries no contacts}}

test guard-ring-in-well {a ring side in an NWell opens the ptap ring} -body {
    guard_ring [file join $base ring_in_well.gds]
} -result {1 {guard ring: bocamp_opamp: the ptap ring has a gap at (-1.000, -1.000)-(21.000, 0.500) um, its shapes span (-1.000, -1.000)-(21.000, 13.000) um}}

test guard-ring-garbled {junk bytes and a truncated GDS fail with the file named} -body {
    set results {}
    foreach name {junk truncated} {
        set path [file join $base $name.gds]
        lassign [guard_ring $path] code line
        lappend results $code [string match "guard ring: cannot read GDS file $path: *" $line]
    }
    set results
} -result {1 1 1 1}

test guard-ring-missing-file {a missing GDS fails with its path} -body {
    set path [file join $base none.gds]
    lassign [guard_ring $path] code line
    list $code [expr {$line eq "guard ring: GDS file $path is missing"}]
} -result {1 1}

test guard-ring-missing-cell {a GDS without the cell fails} -body {
    set path [file join $base no_opamp.gds]
    lassign [guard_ring $path] code line
    list $code [expr {$line eq "guard ring: GDS file $path has no cell bocamp_opamp"}]
} -result {1 1}

# A GDS missing from build/gds skips these tests, which the runner counts as failures.
set driver [file join $::root build gds bocamp_driver.gds]
set opamp [file join $::root build gds bocamp_opamp.gds]
testConstraint driverGds [file exists $driver]
testConstraint opampGds [file exists $opamp]

test guard-ring-driver {every cell of the built driver has its own closed ring} -constraints driverGds -body {
    set results {}
    foreach cell {bocamp_opamp bocamp_cascode bocamp_driver} {
        lassign [guard_ring $driver $cell] code line
        lappend results $code [string match "guard ring: $cell: closed ptap ring encloses all * active areas" $line]
    }
    set results
} -result {0 1 0 1 0 1}

test guard-ring-opamp {the built op-amp has its own closed ring} -constraints opampGds -body {
    lassign [guard_ring $opamp] code line
    list $code [string match "guard ring: bocamp_opamp: closed ptap ring encloses all * active areas" $line]
} -result {0 1}

test guard-ring-fault {the planted fault drops the op-amp's ring and the check finds it} -body {
    set copy [file join $base fault]
    file mkdir $copy
    foreach folder {cells layout lib} {file copy [file join $::root $folder] $copy}
    puts "  applying tests/faults/guard_ring_missing.patch to a copy"
    indented [exec patch -d $copy -p1 -i [file join $::tests faults guard_ring_missing.patch] 2>@1]
    puts "  generating the op-amp in the copy"
    file mkdir [file join $copy tmp]
    set ::env(TMPDIR) [file join $copy tmp]
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    indented [exec klayout -zz -r [file join $copy layout generate.py] -rd cell=bocamp_opamp \
        -rd params=[file join $copy cells] -rd out=[file join $copy gds] 2>@1]
    guard_ring [file join $copy gds bocamp_opamp.gds]
} -result {1 {guard ring: bocamp_opamp: no closed ptap ring in its own hierarchy}}

cleanupTests
