# Passive devices

namespace eval ::bocsize::passives {
    # typical MIM sheet figures
    variable mim_area 1.5e-15
    variable mim_perimeter 40e-18

    # corner spreads against typical
    variable cap_factor {cap_typ 1.0 cap_wcs 1.1 cap_bcs 0.9}
    variable res_factor {res_typ 1.0 res_wcs 1.1 res_bcs 0.9}
}

# fit rppd against length
# The fit is taken at res_typ, and the other corners scale it by res_factor.
proc ::bocsize::passives::rppd_fit {folder widths} {
    set rppd_widths [lsort -unique -integer [lmap width $widths {expr {int(round($width))}}]]
    set deck "* rppd calibration\n.lib cornerRES.lib res_typ\n"
    set index 0
    foreach width $rppd_widths {
        foreach length {10 20} {
            incr index
            append deck "V$index n$index 0 1\nXR$index n$index 0 0 rppd w=${width}u l=${length}u b=0\n"
        }
    }
    append deck ".control\nop\n"
    set names {}
    for {set i 1} {$i <= $index} {incr i} {
        append deck "let r$i = -1/i(V$i)\n"
        lappend names r$i
    }
    append deck "print $names > values.txt\n.endc\n.end\n"
    ::bocsize::ngspice $folder rppd $deck
    set numbers {}
    foreach line [split [::bocsize::read_file [file join $folder values.txt]] \n] {
        if {[regexp {^r[0-9]+ = ([-0-9.e+]+)$} [string trim $line] -> value]} {lappend numbers $value}
    }
    if {[llength $numbers] != $index} {::bocsize::fail "rppd calibration printed [llength $numbers] values, expected $index"}
    set fit {}
    foreach width $rppd_widths {a b} $numbers {
        set slope [expr {($b - $a) / 10.0}]
        dict set fit $width [list [expr {$a - 10.0 * $slope}] $slope]
    }
    return $fit
}

proc ::bocsize::passives::rppd_line {fit width} {
    set key [expr {int(round($width))}]
    if {![dict exists $fit $key]} {
        ::bocsize::fail "no rppd fit at a width of $width um (fitted: [join [dict keys $fit] {, }] um)"
    }
    dict get $fit $key
}

proc ::bocsize::passives::rppd_length {fit width resistance} {
    lassign [rppd_line $fit $width] offset slope
    set length [expr {($resistance - $offset) / $slope}]
    if {$length < 1.0} {::bocsize::fail "an rppd of $resistance ohm at $width um is shorter than 1 um"}
    return [::bocsize::round_to $length 0.01]
}

proc ::bocsize::passives::rppd_value {fit width length} {
    lassign [rppd_line $fit $width] offset slope
    expr {$offset + $slope * $length}
}

# square MIM side
proc ::bocsize::passives::mim_text {capacitance} {
    set side [format %.2f [mim_side $capacitance]]
    return "w=${side}u l=${side}u"
}

proc ::bocsize::passives::mim_side {capacitance} {
    variable mim_area
    variable mim_perimeter
    set a $mim_area
    set b [expr {4.0 * $mim_perimeter}]
    set side [expr {(-$b + sqrt($b * $b + 4.0 * $a * $capacitance)) / (2.0 * $a)}]
    return [::bocsize::round_to $side 0.01]
}

proc ::bocsize::passives::mim_value {side} {
    variable mim_area
    variable mim_perimeter
    expr {$mim_area * $side * $side + 4.0 * $mim_perimeter * $side}
}

# corner factors
proc ::bocsize::passives::corner_factors {corner} {
    variable cap_factor
    variable res_factor
    set spec [::bocsize::corner $corner]
    list [dict get $cap_factor [dict get $spec cap]] [dict get $res_factor [dict get $spec res]]
}
