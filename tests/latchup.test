# Latch-up reach check
source [file join [file dirname [info script]] common.tcl]

set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}
# run the check
proc latchup {gds args} {
    layout_check latchup.py $gds {*}$args
}

# take a cell's verdict
proc verdict {lines cell} {
    set found {}
    foreach line $lines {
        if {[string match "latch-up: $cell: the furthest *" $line] || [string match "latch-up: $cell: no *" $line]} {
            lappend found $line
        }
    }
    return $found
}

# read the furthest distance
proc furthest {line} {
    if {![regexp {lies ([0-9.]+) um from a contacted substrate tie, (within|past) the 20.0 um of LU.b, at \(([-0-9.]+), ([-0-9.]+)\) um} \
            $line -> distance sense x y]} {
        return [list none $line]
    }
    return [list $distance $sense $x $y]
}

# compare with a hand figure
# The reach polygon falls short by up to 6 nm and the halving stops within 2 nm, so a figure
# may read up to 0.01 um high.
proc near {figure hand} {
    expr {$figure >= $hand - 0.001 && $figure <= $hand + 0.011}
}

set base [scratch latchup]
puts "writing the test layouts into $base"
puts [exec $::python [file join $::tests cases latchup cases.py] $base 2>@1]

test latchup-edge-inside {N+Activ ending 19.95 um from a tie passes} -body {
    lassign [latchup [file join $base edge_inside.gds] case] code lines
    lassign [furthest [verdict $lines case]] distance sense x y
    list $code $sense [near $distance 19.95] $x $y
} -result {0 within 1 20.95 5.00}

test latchup-edge-past {N+Activ ending 20.05 um from a tie fails with the part beyond} -body {
    lassign [latchup [file join $base edge_past.gds] case] code lines
    set line [lindex [verdict $lines case] 0]
    lassign [furthest $line] distance sense x y
    list $code $sense [near $distance 20.05] [string match "*, and 1 part lies beyond the limit, the first from (2?.??, 0.00) to (21.05, 10.00) um" $line]
} -result {1 past 1 1}

# The far corner of N+Activ faces the tie's corner 12 by 15.9 um away, so it lies
# sqrt(12^2 + 15.9^2) = 19.920 um off, and 12.1 by 16.1 um gives 20.140 um.
test latchup-corner-inside {a corner 19.92 um from a tie's corner passes with the hand figure} -body {
    lassign [latchup [file join $base corner_inside.gds] case] code lines
    lassign [furthest [verdict $lines case]] distance sense x y
    list $code $sense [near $distance 19.920] $x $y
} -result {0 within 1 13.00 16.90}

test latchup-corner-past {a corner 20.14 um from a tie's corner fails with the hand figure} -body {
    lassign [latchup [file join $base corner_past.gds] case] code lines
    lassign [furthest [verdict $lines case]] distance sense x y
    list $code $sense [near $distance 20.140] $x $y
} -result {1 past 1 13.10 17.10}

test latchup-pair-within {the further of two parts is reported on either side and in either order} -body {
    set results {}
    foreach name {pair_left pair_right} {
        lassign [latchup [file join $base $name.gds] case] code lines
        lassign [furthest [verdict $lines case]] distance sense x y
        lappend results $code [near $distance 17.0] $x
    }
    set results
} -result {0 1 13.00 0 1 48.00}

test latchup-pair-past {two parts past the limit fail at the further one on either side} -body {
    set results {}
    foreach name {pair_past_left pair_past_right} {
        lassign [latchup [file join $base $name.gds] case] code lines
        set line [lindex [verdict $lines case] 0]
        lassign [furthest $line] distance sense x y
        lappend results $code [near $distance 22.5] $x [string match "*, and 2 parts lie beyond the limit, *" $line]
    }
    set results
} -result {1 1 7.50 1 1 1 53.50 1}

# Inside a 44 by 30 um hole the middle of N+Activ lies 15 um from both long sides,
# and inside a 46 by 46 um hole its centre lies 23 um from every side.
test latchup-ring {a ring reaches the N+Activ in its hole from its inner edges} -body {
    set results {}
    foreach {name hand} {ring_inside 15.0 ring_past 23.0} {
        lassign [latchup [file join $base $name.gds] case] code lines
        lassign [furthest [verdict $lines case]] distance sense x y
        lappend results $code $sense [near $distance $hand]
    }
    set results
} -result {0 within 1 1 past 1}

test latchup-bare-ptap {a ptap without contacts ties nothing} -body {
    lassign [latchup [file join $base bare_ptap.gds] case] code lines
    lassign [furthest [verdict $lines case]] distance sense
    list $code $sense [near $distance 23.0] [expr {"latch-up: case: 1 N+Activ areas outside NWell, 1 contacted substrate ties, 1 ptap areas without contacts" in $lines}]
} -result {1 past 1 1}

test latchup-no-ties {N+Activ without a contacted tie fails} -body {
    lassign [latchup [file join $base no_ties.gds] case] code lines
    list $code [verdict $lines case]
} -result {1 {{latch-up: case: no contacted substrate tie for its 1 N+Activ areas}}}

test latchup-wells {active in an NWell, under a PWell block or under an nSD block is not judged} -body {
    lassign [latchup [file join $base well_active.gds] case] code lines
    lassign [furthest [verdict $lines case]] distance sense
    list $code $sense [near $distance 14.0]
} -result {0 within 1}

test latchup-well-tie {p+ active in an NWell is no substrate tie} -body {
    lassign [latchup [file join $base well_tie.gds] case] code lines
    lassign [furthest [verdict $lines case]] distance sense
    list $code $sense [near $distance 45.0]
} -result {1 past 1}

test latchup-hierarchy {a cell is judged on its own hierarchy, and one failed cell fails the run} -body {
    lassign [latchup [file join $base hierarchy.gds] case_child case] code lines
    list $code [verdict $lines case_child] [lindex [furthest [verdict $lines case]] 1] [lindex $lines end]
} -result {1 {{latch-up: case_child: no contacted substrate tie for its 1 N+Activ areas}} within {latch-up: 1 of 2 cells within reach in * s}} -match glob

test latchup-no-nactive {a cell without N+Activ fails, since nothing was judged} -body {
    lassign [latchup [file join $base no_nactive.gds] case] code lines
    list $code [verdict $lines case]
} -result {1 {{latch-up: case: no N+Activ outside NWell, so there is nothing to check}}}

test latchup-garbled {junk bytes and a truncated GDS fail with the file named} -body {
    set results {}
    foreach name {junk truncated} {
        set path [file join $base $name.gds]
        lassign [latchup $path case] code lines
        lappend results $code [string match "latch-up: cannot read GDS file $path: *" [lindex $lines end]]
    }
    set results
} -result {1 1 1 1}

test latchup-missing {a missing GDS and a missing cell fail, and so does a call without a cell} -body {
    set path [file join $base none.gds]
    lassign [latchup $path case] code1 lines1
    set cases [file join $base hierarchy.gds]
    lassign [latchup $cases bocamp_other] code2 lines2
    lassign [latchup $cases] code3 lines3
    list $code1 [expr {[lindex $lines1 end] eq "latch-up: GDS file $path is missing"}] \
        $code2 [expr {"latch-up: GDS file $cases has no cell bocamp_other" in $lines2}] \
        $code3 [lindex $lines3 end]
} -result {1 1 1 1 2 {usage: latchup.py GDS CELL [CELL ...]}}

# A GDS missing from build/gds skips this test, which the runner counts as a failure.
set driver [file join $::root build gds bocamp_driver.gds]
testConstraint driverGds [file exists $driver]

test latchup-built {every cell of the built driver keeps its N+Activ within reach} -constraints driverGds -body {
    lassign [latchup $driver bocamp_cascode bocamp_opamp bocamp_driver] code lines
    set results [list $code]
    foreach cell {bocamp_cascode bocamp_opamp bocamp_driver} {
        lappend results [lindex [furthest [verdict $lines $cell]] 1]
    }
    set results
} -result {0 within within within}

# Without its strips the core is tied by its ring alone. The middle of the XM2 rows then lies
# 26.32 um from the ring's top and bottom inner edges, at y = (-3.51 + 49.12) / 2 = 22.81 um.
test latchup-fault {the planted fault drops the cascode's tie strips and the check finds it} -body {
    set copy [file join $base fault]
    file mkdir $copy
    foreach folder {cells layout lib} {file copy [file join $::root $folder] $copy}
    puts "  applying tests/faults/latchup_tie_removed.patch to a copy"
    indented [exec patch -d $copy -p1 -i [file join $::tests faults latchup_tie_removed.patch] 2>@1]
    puts "  generating the cascode in the copy"
    file mkdir [file join $copy tmp]
    set ::env(TMPDIR) [file join $copy tmp]
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    indented [exec klayout -zz -r [file join $copy layout generate.py] -rd cell=bocamp_cascode \
        -rd params=[file join $copy cells] -rd out=[file join $copy gds] 2>@1]
    lassign [latchup [file join $copy gds bocamp_cascode.gds] bocamp_cascode] code lines
    lassign [furthest [verdict $lines bocamp_cascode]] distance sense x y
    list $code $sense [near $distance 26.315] $x
} -result {1 past 1 27.16}

cleanupTests
