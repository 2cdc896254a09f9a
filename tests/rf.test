# Two-port arithmetic
source [file join [file dirname [info script]] common.tcl]

proc rounded {values} {lmap value $values {format %.4f $value}}

# series 50 ohm, then shunt 20 mS, between 50 ohm ports: S11 1/5, S22 -1/5, S21 2/5, K 3
test rf-l-pad {an L pad gives the S parameters and K in closed form} -body {
    set abcd [::bocsize::rf::chain [::bocsize::rf::series {50 0}] [::bocsize::rf::shunt {0.02 0}]]
    set s [::bocsize::rf::abcd_to_s $abcd]
    rounded [list {*}[lindex $s 0] {*}[lindex $s 3] {*}[lindex $s 2] [::bocsize::rf::rollett $s]]
} -result {0.2000 0.0000 -0.2000 0.0000 0.4000 0.0000 3.0000}

# the same with a negative shunt conductance: S11 1, S22 3, S21 2, K -1
test rf-negative-pad {a negative conductance gives K of -1 in closed form} -body {
    set abcd [::bocsize::rf::chain [::bocsize::rf::series {50 0}] [::bocsize::rf::shunt {-0.02 0}]]
    set s [::bocsize::rf::abcd_to_s $abcd]
    rounded [list [::bocsize::rf::mag [lindex $s 0]] [::bocsize::rf::mag [lindex $s 3]] [::bocsize::rf::mag [lindex $s 2]] [::bocsize::rf::rollett $s]]
} -result {1.0000 3.0000 2.0000 -1.0000}

# stability figures: a matched pad with S21 = 1/2 has delta = -1/4, K = 17/8 and mu = 4
proc stability {s} {
    set figures [rounded [list {*}[::bocsize::rf::delta $s] [::bocsize::rf::rollett $s] [::bocsize::rf::mu $s]]]
    puts "  delta [lrange $figures 0 1], K [lindex $figures 2], mu [lindex $figures 3]"
    return $figures
}

test rf-stability-matched-pad {a 150, 37.5, 150 ohm pi pad gives delta, K and mu in closed form} -body {
    set shunt [::bocsize::rf::shunt [list [expr {1.0 / 150}] 0]]
    stability [::bocsize::rf::abcd_to_s [::bocsize::rf::chain $shunt [::bocsize::rf::series {37.5 0}] $shunt]]
} -result {-0.2500 0.0000 2.1250 4.0000}

# the L pad above: S11 1/5, S22 -1/5, S21 2/5, so delta -1/5 and mu 3
test rf-stability-l-pad {an L pad gives delta and mu in closed form} -body {
    stability [::bocsize::rf::abcd_to_s [::bocsize::rf::chain [::bocsize::rf::series {50 0}] [::bocsize::rf::shunt {0.02 0}]]]
} -result {-0.2000 0.0000 3.0000 3.0000}

# series 50 ohm then a shunt of 5 kohm either way: mu = (1 + y) / (1 - y) with y = 1/100
foreach {name conductance result} {lossy 0.2e-3 1.0202 negative -0.2e-3 0.9802} {
    test rf-stability-mu-$name "a $name shunt at port 2 puts mu just past 1" -body {
        set abcd [::bocsize::rf::chain [::bocsize::rf::series {50 0}] [::bocsize::rf::shunt [list $conductance 0]]]
        format %.4f [::bocsize::rf::mu [::bocsize::rf::abcd_to_s $abcd]]
    } -result $result
}

# normalized Y = [0.7, -0.2; 1.8, -0.3]: S11 -3/31, S12 8/31, S21 -72/31, S22 37/31, delta 15/31, mu 7/13
test rf-stability-active {an active two-port with |S22| above 1 gives mu of 7/13} -body {
    stability [lmap value {-3 8 -72 37} {list [expr {$value / 31.0}] 0.0}]
} -result {0.4839 0.0000 -0.1667 0.5385}

# a 20 mS shunt susceptance at port 1 makes S11 complex but leaves K and mu alone
# without the conjugate mu would read 0.3874, and with S11 and S22 swapped -0.5727
test rf-stability-active-complex {a reactance at port 1 keeps mu at 7/13} -body {
    set s [::bocsize::rf::abcd_to_s [::bocsize::rf::y_to_abcd {{0.014 0.02} {-0.004 0} {0.036 0} {-0.006 0}}]]
    lassign $s s11 s12 s21 s22
    list {*}[stability $s] [format %.4f [::bocsize::rf::mag [::bocsize::rf::delta $s]]] \
        [format %.4f [::bocsize::rf::mu [list $s22 $s21 $s12 $s11]]]
} -result {0.0873 -0.8781 -0.1667 0.5385 0.8825 -0.5727}

test rf-stability-no-transmission {a two-port with no transmission and a matched output has no finite mu} -body {
    ::bocsize::rf::mu {{0.5 0} {0 0} {0 0} {0 0}}
} -result 1e9

test rf-stability-short-list {three S parameters are refused} -body {
    ::bocsize::rf::mu {{0.5 0} {0 0} {0 0}}
} -returnCodes error -result {a two-port needs four S parameters {S11 S12 S21 S22}, got 3}

test rf-stability-garbled {a garbled S parameter is refused} -body {
    ::bocsize::rf::delta {{0.5 0} {0 junk} {0 0} {0 0}}
} -returnCodes error -result {S parameter '0 junk' is not a {re im} pair}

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
        set figures [::bocsize::match::figures $result $through 1e12 1.0 1.0 1.0]
        format %.2f [dict get $figures gain_min]
    } -result -7.96
}

test rf-unreadable-rows {a garbled admittance file is refused} -body {
    set path [file join [scratch rf] wide.txt]
    ::bocsize::write_file $path "1e9 0.1 0 0.1 0 0.1 0 0.1\n"
    ::bocsize::decks::read_y $path
} -returnCodes error -match glob -result {unparsed line in *}

cleanupTests
