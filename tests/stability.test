# Stability figures of the sp bench
source [file join [file dirname [info script]] common.tcl]

set bench [file join $::root benches sp.sp]

# formula lines from the bench
proc stability_block {path} {
    set lines {}
    set state before
    foreach line [split [::bocsize::read_file $path] \n] {
        set marker [string trim $line]
        if {$marker eq "* stability figures"} {
            if {$state ne "before"} {::bocsize::fail "$path opens its stability figures twice"}
            set state inside
        } elseif {$marker eq "* end of stability figures"} {
            if {$state ne "inside"} {::bocsize::fail "$path ends its stability figures before opening them"}
            set state after
        } elseif {$state eq "inside" && $marker ne ""} {
            lappend lines $line
        }
    }
    switch $state {
        before {::bocsize::fail "$path has no '* stability figures' block"}
        inside {::bocsize::fail "$path never closes its stability figures with '* end of stability figures'"}
    }
    if {[llength $lines] == 0} {::bocsize::fail "the stability figures block in $path is empty"}
    return $lines
}

# run the block on a two-port
proc stability_run {name circuit lines} {
    set deck "* $name between 50 ohm ports\n"
    foreach line [split $circuit \n] {append deck [string trim $line] \n}
    append deck "V1 p1 0 dc 0 ac 1 portnum 1 z0 50\nV2 p2 0 dc 0 ac 0 portnum 2 z0 50\n"
    append deck ".control\nsp dec 50 1e8 1e10\n[join $lines \n]\n.endc\n.end\n"
    set log [::bocsize::ngspice [scratch stability_$name] $name $deck]
    set figures {}
    foreach figure {k_min delta_max mu_min} {
        if {![regexp -line "^\\s*$figure\\s*=\\s*(\[-+0-9.eE\]+)" $log -> value]} {
            ::bocsize::fail "the $name deck printed no $figure"
        }
        dict set figures $figure $value
    }
    return $figures
}

# S parameters from a Y matrix in siemens
proc s_from_y {y} {::bocsize::rf::abcd_to_s [::bocsize::rf::y_to_abcd $y]}

# expected figures over the sweep
proc swept {admittance} {
    set figures {k_min 1e9 delta_max 0.0 mu_min 1e9}
    for {set i 0} {$i <= 100} {incr i} {
        set s [s_from_y [apply $admittance [expr {1e8 * 10.0 ** ($i / 50.0)}]]]
        dict set figures k_min [expr {min([dict get $figures k_min], [::bocsize::rf::rollett $s])}]
        dict set figures delta_max [expr {max([dict get $figures delta_max], [::bocsize::rf::mag [::bocsize::rf::delta $s]])}]
        dict set figures mu_min [expr {min([dict get $figures mu_min], [::bocsize::rf::mu $s])}]
    }
    return $figures
}

# compare within 1e-3
proc agree {name got expected} {
    set wrong {}
    foreach figure {k_min delta_max mu_min} {
        set value [dict get $got $figure]
        set want [dict get $expected $figure]
        puts [format "  %-18s %-9s bench %10.6f  expected %10.6f" $name $figure $value $want]
        if {abs($value - $want) > 1e-3 * abs($want)} {lappend wrong $figure}
    }
    return $wrong
}

puts "reading the stability figures from $bench"
set block [stability_block $bench]

# Closed-form values. A matched pad with S21 = S12 = a and S11 = S22 = 0 has delta = -a^2,
# K = (1 + a^4) / (2 a^2) and mu = 1 / a^2. The 150, 37.5, 150 ohm pi pad has a = 1/2.
# A series resistor r (normalized to 50 ohm) followed by a shunt conductance y at port 2 has
# S11 = 1/D, S22 = (1 - 2y)/D, S21 = S12 = 2/D and delta = -1/D with D = 3 + 2y, so
# K = 1 + 2y for r = 1, and mu = (1 + y) / (1 - y) while y^2 + y < 1. The L pad is r = 1, y = 1
# with S11 = 0.2, S22 = -0.2, S21 = 0.4, which gives K = 3 and mu = 3.
set passive {
    matched_pad {R1 p1 0 150
                 R2 p1 p2 37.5
                 R3 p2 0 150}
        {k_min 2.125 delta_max 0.25 mu_min 4.0}
    l_pad {R1 p1 p2 50
           R2 p2 0 50}
        {k_min 3.0 delta_max 0.2 mu_min 3.0}
    series_resistor {R1 p1 p2 50}
        {k_min 1.0 delta_max 0.333333 mu_min 1.0}
    lossy_output {R1 p1 p2 50
                  R2 p2 0 5k}
        {k_min 1.02 delta_max 0.331126 mu_min 1.020202}
    negative_output {R1 p1 p2 50
                    G2 p2 0 p2 0 -0.2m}
        {k_min 0.98 delta_max 0.335570 mu_min 0.980198}
}
foreach {name circuit expected} $passive {
    test stability-$name "the bench's formulas give the closed-form values for $name" -body {
        agree $name [stability_run $name $circuit $block] $expected
    } -result {}
}

# Closed-form values for an active two-port with normalized Y = [0.7 + jb, -0.2; 1.8, -0.3]: 100 ohm and
# 250 ohm feedback at port 1, 40 mS forward and -10 mS at port 2. At b = 0, S11 = -3/31,
# S12 = 8/31, S21 = -72/31, S22 = 37/31 and delta = 15/31, so K = -1/6 and mu = 7/13.
# A reactance at port 1 leaves K and mu alone but makes S11 complex, which a missing
# conjugate would show. |delta|^2 = (0.5625 + 1.69 b^2) / (2.4025 + 0.49 b^2) peaks at |b| = 10.
# Swapping S11 and S22 gives mu below zero, since |S22| > 1.
set active {
    active_input_c {C1 p1 0 3.1831p}
    active_input_l {L1 p1 0 7.9577n}
}
foreach {name reactance} $active {
    test stability-$name "the bench's formulas give the closed-form values for $name" -body {
        set circuit "R1 p1 0 100\nR2 p1 p2 250\nG1 p2 0 p1 0 40m\nG2 p2 0 p2 0 -10m\n$reactance"
        set delta [expr {sqrt((0.5625 + 1.69 * 100) / (2.4025 + 0.49 * 100))}]
        agree $name [stability_run $name $circuit $block] \
            [dict create k_min [expr {-1.0 / 6}] delta_max $delta mu_min [expr {7.0 / 13}]]
    } -result {}
}

# A reactance at port 2 moves mu, which is least where |b| is least. The capacitor puts
# that at 0.1 GHz and the inductor at 10 GHz. A series 50 ohm branch at port 2 makes K
# least at 0.1 GHz with a capacitor and at 10 GHz with an inductor.
set varying {
    active_output_c {R1 p1 0 100
                     R2 p1 p2 250
                     G1 p2 0 p1 0 40m
                     G2 p2 0 p2 0 -10m
                     C2 p2 0 3.1831p}
        {{f} {list {0.014 0} {-0.004 0} {0.036 0} [list -0.006 [expr {[::bocsize::rf::omega $f] * 3.1831e-12}]]}}
    active_output_l {R1 p1 0 100
                     R2 p1 p2 250
                     G1 p2 0 p1 0 40m
                     G2 p2 0 p2 0 -10m
                     L2 p2 0 7.9577n}
        {{f} {list {0.014 0} {-0.004 0} {0.036 0} [list -0.006 [expr {-1.0 / ([::bocsize::rf::omega $f] * 7.9577e-9)}]]}}
    branch_c {R1 p1 p2 50
              R2 p2 n2 50
              C2 n2 0 3.1831p}
        {{f} {
            set branch [::bocsize::rf::inv [list 50.0 [expr {-1.0 / ([::bocsize::rf::omega $f] * 3.1831e-12)}]]]
            list {0.02 0} {-0.02 0} {-0.02 0} [::bocsize::rf::add {0.02 0} $branch]
        }}
    branch_l {R1 p1 p2 50
              R2 p2 n2 50
              L2 n2 0 7.9577n}
        {{f} {
            set branch [::bocsize::rf::inv [list 50.0 [expr {[::bocsize::rf::omega $f] * 7.9577e-9}]]]
            list {0.02 0} {-0.02 0} {-0.02 0} [::bocsize::rf::add {0.02 0} $branch]
        }}
}
foreach {name circuit admittance} $varying {
    test stability-$name "the bench's least and greatest figures over frequency for $name" -body {
        agree $name [stability_run $name $circuit $block] [swept $admittance]
    } -result {}
}

# ends of the swept cases
foreach {name circuit admittance} $varying figure {mu mu k k} {
    test stability-$name-ends "the least $figure of $name lies at one end of the sweep" -body {
        set ends {}
        foreach f {1e8 1e10} {
            set s [s_from_y [apply $admittance $f]]
            lappend ends [expr {$figure eq "mu" ? [::bocsize::rf::mu $s] : [::bocsize::rf::rollett $s]}]
        }
        puts [format "  %s %s at 0.1 GHz %.5f, at 10 GHz %.5f" $name $figure {*}$ends]
        expr {[lindex $ends 0] < [lindex $ends 1] ? "low" : "high"}
    } -result [expr {[string match *_c $name] ? "low" : "high"}]
}

# garbled or missing block
proc bench_copy {name text} {
    set path [file join [scratch stability_$name] sp.sp]
    ::bocsize::write_file $path $text
    return $path
}
set original [::bocsize::read_file $bench]

test stability-no-block {a bench without the block is refused} -body {
    puts "  reading a bench with the markers removed"
    set text [string map {"* stability figures\n" "" "* end of stability figures\n" ""} $original]
    stability_block [bench_copy no_block $text]
} -returnCodes error -match glob -result {*has no '\* stability figures' block}

test stability-open-block {a block that is never closed is refused} -body {
    puts "  reading a bench without the closing marker"
    stability_block [bench_copy open_block [string map {"* end of stability figures\n" ""} $original]]
} -returnCodes error -match glob -result {*never closes its stability figures*}

test stability-empty-block {an empty block is refused} -body {
    puts "  reading a bench with nothing between the markers"
    stability_block [bench_copy empty_block "title\n* stability figures\n\n* end of stability figures\n"]
} -returnCodes error -match glob -result {*is empty}

test stability-garbled-formula {a formula naming a missing vector fails the run} -body {
    puts "  running the block with S_2_2 misspelt"
    stability_run garbled {R1 p1 p2 50} [string map {S_2_2 S_2_3} $block]
} -returnCodes error -match glob -result {*failed*}

test stability-missing-figure {a block that prints no mu_min fails} -body {
    puts "  running the block without its mu_min line"
    stability_run no_mu {R1 p1 p2 50} [lsearch -all -inline -not $block {*mu_min*}]
} -returnCodes error -result {the no_mu deck printed no mu_min}

cleanupTests
