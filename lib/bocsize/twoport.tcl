# Two-port arithmetic

namespace eval ::bocsize::rf {
    variable pi 3.14159265358979
    variable z0 50.0
    variable center 1.95e9
}

# complex arithmetic on {re im} pairs
proc ::bocsize::rf::c {re {im 0.0}} {list [expr {double($re)}] [expr {double($im)}]}
proc ::bocsize::rf::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc ::bocsize::rf::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc ::bocsize::rf::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ::bocsize::rf::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {::bocsize::fail "division by a zero complex number"}
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc ::bocsize::rf::inv {a} {div {1.0 0.0} $a}
proc ::bocsize::rf::mag {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}
proc ::bocsize::rf::scale {a k} {list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]}

# lumped parts at one frequency
proc ::bocsize::rf::omega {f} {variable pi; expr {2.0 * $pi * $f}}

# inductor with its Q = 10 resistance fixed at band centre, DC included
proc ::bocsize::rf::inductor_resistance {l} {
    variable center
    expr {[omega $center] * $l / 10.0}
}
proc ::bocsize::rf::inductor_z {f l} {
    list [inductor_resistance $l] [expr {[omega $f] * $l}]
}
proc ::bocsize::rf::capacitor_z {f c} {list 0.0 [expr {-1.0 / ([omega $f] * $c)}]}

# ABCD matrices as {A B C D}
proc ::bocsize::rf::series {z} {list {1.0 0.0} $z {0.0 0.0} {1.0 0.0}}
proc ::bocsize::rf::shunt {y} {list {1.0 0.0} {0.0 0.0} $y {1.0 0.0}}
proc ::bocsize::rf::cascade {first second} {
    lassign $first a1 b1 c1 d1
    lassign $second a2 b2 c2 d2
    list [add [mul $a1 $a2] [mul $b1 $c2]] [add [mul $a1 $b2] [mul $b1 $d2]] \
         [add [mul $c1 $a2] [mul $d1 $c2]] [add [mul $c1 $b2] [mul $d1 $d2]]
}
proc ::bocsize::rf::chain {args} {
    set result [series {0.0 0.0}]
    foreach matrix $args {set result [cascade $result $matrix]}
    return $result
}

# Y matrix {Y11 Y12 Y21 Y22} to ABCD
proc ::bocsize::rf::y_to_abcd {y} {
    lassign $y y11 y12 y21 y22
    set delta [sub [mul $y11 $y22] [mul $y12 $y21]]
    set minus [scale $y21 -1.0]
    list [div $y22 $minus] [div {1.0 0.0} $minus] [div $delta $minus] [div $y11 $minus]
}

# S parameters of an ABCD two-port between 50 ohm ports
proc ::bocsize::rf::abcd_to_s {abcd} {
    variable z0
    lassign $abcd a b c d
    set bz [scale $b [expr {1.0 / $z0}]]
    set cz [scale $c $z0]
    set den [add [add $a $bz] [add $cz $d]]
    set s11 [div [sub [add $a $bz] [add $cz $d]] $den]
    set s12 [div [scale [sub [mul $a $d] [mul $b $c]] 2.0] $den]
    set s21 [div {2.0 0.0} $den]
    set s22 [div [sub [add [scale $a -1.0] $bz] [sub $cz $d]] $den]
    list $s11 $s12 $s21 $s22
}

proc ::bocsize::rf::rollett {s} {
    lassign $s s11 s12 s21 s22
    set delta [mag [sub [mul $s11 $s22] [mul $s12 $s21]]]
    set denominator [expr {2.0 * [mag $s12] * [mag $s21]}]
    if {$denominator == 0.0} {return 1e9}
    expr {(1.0 - [mag $s11]**2 - [mag $s22]**2 + $delta**2) / $denominator}
}

proc ::bocsize::rf::db {a} {expr {20.0 * log10([mag $a])}}

# stability figures
proc ::bocsize::rf::conjugate {a} {list [lindex $a 0] [expr {-[lindex $a 1]}]}

proc ::bocsize::rf::check_s {s} {
    if {[llength $s] != 4} {
        ::bocsize::fail "a two-port needs four S parameters {S11 S12 S21 S22}, got [llength $s]"
    }
    foreach value $s {
        if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]] ||
            ![string is double -strict [lindex $value 1]]} {
            ::bocsize::fail "S parameter '$value' is not a {re im} pair"
        }
    }
}

proc ::bocsize::rf::delta {s} {
    check_s $s
    lassign $s s11 s12 s21 s22
    sub [mul $s11 $s22] [mul $s12 $s21]
}

# Edwards-Sinsky mu
proc ::bocsize::rf::mu {s} {
    set delta [delta $s]
    lassign $s s11 s12 s21 s22
    set denominator [expr {[mag [sub $s22 [mul $delta [conjugate $s11]]]] + [mag [mul $s12 $s21]]}]
    if {$denominator == 0.0} {return 1e9}
    expr {(1.0 - [mag $s11]**2) / $denominator}
}

# add RC feedback
proc ::bocsize::rf::with_feedback {y f resistance capacitance} {
    set z [add [c $resistance] [capacitor_z $f $capacitance]]
    set yf [inv $z]
    set minus [scale $yf -1.0]
    lassign $y y11 y12 y21 y22
    list [add $y11 $yf] [add $y12 $minus] \
         [add $y21 $minus] [add $y22 $yf]
}

# interpolate Y rows
proc ::bocsize::rf::interpolate_y {rows f} {
    set previous ""
    foreach row $rows {
        lassign $row frequency y
        if {$frequency >= $f} {
            if {$previous eq "" || $frequency == $f} {return $y}
            lassign $previous f0 y0
            set t [expr {($f - $f0) / ($frequency - $f0)}]
            set result {}
            foreach a $y0 b $y {
                lappend result [add [scale $a [expr {1 - $t}]] [scale $b $t]]
            }
            return $result
        }
        set previous $row
    }
    ::bocsize::fail "frequency $f Hz is outside the admittance rows"
}

# loaded port impedances
proc ::bocsize::rf::into_port1 {abcd load} {
    lassign $abcd a b c d
    div [add [scale $a $load] $b] [add [scale $c $load] $d]
}
proc ::bocsize::rf::into_port2 {abcd source} {
    lassign $abcd a b c d
    div [add [scale $d $source] $b] [add [scale $c $source] $a]
}
