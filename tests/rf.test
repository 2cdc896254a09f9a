# Two-port arithmetic
source [file join [file dirname [info script]] common.tcl]

proc rounded {values} {lmap value $values {format %.4f $value}}

# series 50 ohm, then shunt 20 mS, between 50 ohm ports: S11 1/5, S22 -1/5, S21 2/5, K 3
test rf-l-pad {an L pad gives the S parameters and K worked out on paper} -body {
    set abcd [::bocsize::rf::chain [::bocsize::rf::series {50 0}] [::bocsize::rf::shunt {0.02 0}]]
    set s [::bocsize::rf::abcd_to_s $abcd]
    rounded [list {*}[lindex $s 0] {*}[lindex $s 3] {*}[lindex $s 2] [::bocsize::rf::rollett $s]]
} -result {0.2000 0.0000 -0.2000 0.0000 0.4000 0.0000 3.0000}

# the same with a negative shunt conductance: S11 1, S22 3, S21 2, K -1
test rf-negative-pad {a negative conductance gives K of -1 as worked out on paper} -body {
    set abcd [::bocsize::rf::chain [::bocsize::rf::series {50 0}] [::bocsize::rf::shunt {-0.02 0}]]
    set s [::bocsize::rf::abcd_to_s $abcd]
    rounded [list [::bocsize::rf::mag [lindex $s 0]] [::bocsize::rf::mag [lindex $s 3]] [::bocsize::rf::mag [lindex $s 2]] [::bocsize::rf::rollett $s]]
} -result {1.0000 3.0000 2.0000 -1.0000}

test rf-y-to-abcd {the Y matrix of a series element turns into its ABCD matrix} -body {
    set y {{0.02 0} {-0.02 0} {-0.02 0} {0.02 0}}
    rounded [concat {*}[::bocsize::rf::y_to_abcd $y]]
} -result {1.0000 0.0000 50.0000 0.0000 0.0000 0.0000 1.0000 0.0000}

test rf-inductor {a 10 nH inductor carries 12.25 ohm at every frequency} -body {
    rounded [concat [::bocsize::rf::inductor_z 1e6 10e-9] [::bocsize::rf::inductor_z 1.95e9 10e-9]]
} -result {12.2522 0.0628 12.2522 122.5221}

test rf-zero-division {a zero complex divisor is refused} -body {
    ::bocsize::rf::div {1 0} {0 0}
} -returnCodes error -result {division by a zero complex number}

# least figures over frequency, rows in both orders: series 50 ohm gives -3.52 dB, 150 ohm -7.96 dB
set through [dict create in_block 1.0 in_series_l 0.0 in_shunt_c 0.0 in_shunt_l 0.0 out_feed_l 1.0 out_block 1.0]
proc series_row {f r} {
    set y [expr {1.0 / $r}]
    list $f [list [list $y 0] [list [expr {-$y}] 0] [list [expr {-$y}] 0] [list $y 0]]
}
foreach {name rows} [list rising [list [series_row 1.9e9 50] [series_row 2.0e9 150]] \
                          falling [list [series_row 1.9e9 150] [series_row 2.0e9 50]]] {
    test rf-least-gain-$name "the least gain is found with the weaker row $name" -body {
        set result [dict create band $rows wide $rows]
        set figures [::bocsize::driver::figures $result $through 1e12 1.0 1.0 1.0]
        format %.2f [dict get $figures gain_min]
    } -result -7.96
}

test rf-unreadable-rows {a garbled admittance file is refused} -body {
    set path [file join [scratch rf] wide.txt]
    ::bocsize::write_file $path "1e9 0.1 0 0.1 0 0.1 0 0.1\n"
    ::bocsize::driver::read_y $path
} -returnCodes error -match glob -result {unparsed line in *}

cleanupTests
