# Driver sizing

namespace eval ::bocsize::driver {
    variable generator "bocsize driver"

    # budget parts in A, and the replica ratio N
    variable iref 100e-6
    variable opamp_current 1.8e-3
    variable generator_current 0.2e-3
    variable follower_current 50e-6
    variable ratio 20
    variable reserve 0.15

    # load line and headroom
    variable drain_power 0.012
    variable vx_target 1.0
    variable feed_drop 0.3

    # operating points of the main pair
    variable m1_length 0.13
    variable m1_gmid 6.0
    variable m2_length 0.6
    variable m2_gmid 5.0
    variable m1r_fingers 2
    variable m2r_fingers 8

    # fixed parts
    variable bias_inductor 10e-9
    variable feedback_cap 3e-12
    variable feedback_width 2.0
    variable generator_width 1.0
    variable margin_gin 0.5e-3
    variable margin_k 1.05
    variable feedback_choices {5000 4000 3300 2700 2200 1800 1500 1200 1000 820 680 560}

    # M2 gate resistor lengths
    variable gate_width 20.0
    variable gate_lengths {0.5 0.75 1.0 1.25 1.5 2.0 2.5 3.0}

    # wiring allowance per M2 finger
    # The drawn core keeps X and RFOUT apart outside M2's rows, and the rows' interleaved Metal1
    # contact columns alone couple about 0.63 fF per finger after extraction, so 0.75 fF is allowed.
    variable coupling_per_finger 0.75e-15

    # MIM and rppd sheet figures at the typical corner
    variable mim_area 1.5e-15
    variable mim_perimeter 40e-18
    variable cap_factor {cap_typ 1.0 cap_wcs 1.1 cap_bcs 0.9}
    variable res_factor {res_typ 1.0 res_wcs 1.1 res_bcs 0.9}
}

proc ::bocsize::command_driver {args} {
    ::bocsize::driver::run {*}$args
}

proc ::bocsize::driver::run {args} {
    variable generator
    set started [clock seconds]
    if {[lindex $args 0] eq "-views"} {
        if {[llength $args] != 2} {::bocsize::fail "-views takes one folder"}
        return [views_from_params [lindex $args 1]]
    }
    set options [::bocsize::options driver {
        cs {word REQUIRED} cg {word REQUIRED} vdd {positive REQUIRED} idd {positive REQUIRED}
        out {word cells}
    } $args]
    set cs [dict get $options cs]
    set cg [dict get $options cg]
    check_device -cs $cs {sg13_lv_nmos}
    check_device -cg $cg {sg13_hv_nmos}
    set vdd [dict get $options vdd]
    set idd [dict get $options idd]
    if {$vdd < 2.5 || $vdd > 3.6} {
        ::bocsize::fail "-vdd: $vdd V is outside the 2.5 to 3.6 V that the thick-oxide cascode allows"
    }
    ::bocsize::kit_root

    # split the supply budget
    set budget [budget $idd]
    ::bocsize::say "driver: M1 current [ma [dict get $budget m1]] mA of [ma $idd] mA, reserve [ma [dict get $budget reserve]] mA"

    # size from the tables
    set sizes [size_devices $cs $cg $vdd $budget]

    # calibrate rppd, then simulate the cell without its feedback at each corner
    set work [file join build driver]
    set resistor [rppd_fit [file join $work rppd]]
    set sizes [size_passives $sizes $budget $resistor]

    # gate damping, shunt feedback and match
    set design [choose_damping $work $sizes $budget $resistor]
    set corners [dict get $design corners]
    dict for {name value} [dict get $design sizes] {dict set sizes $name $value}

    # predictions from the tables
    set predicted {}
    foreach corner {tt slow_hot fast_cold} {
        dict set predicted $corner [predict_dc $cs $cg $corner $sizes $budget $resistor [dict get $design match]]
    }
    check_headroom $predicted

    write_views [dict get $options out] $sizes [dict get $design match]
    report [dict get $options out] $budget $sizes $predicted $corners $design $idd
    ::bocsize::say "driver: done in [expr {[clock seconds] - $started}] s"
}

proc ::bocsize::driver::ma {amps} {format %.2f [expr {$amps * 1e3}]}

proc ::bocsize::driver::check_device {option name allowed} {
    ::bocsize::device $name
    if {$name ni $allowed} {
        ::bocsize::fail "$option: '$name' cannot serve here (use [join $allowed { or }])"
    }
}

# budget: reserve, fixed branches, then M1 and its replica
proc ::bocsize::driver::budget {idd} {
    variable iref
    variable opamp_current
    variable generator_current
    variable follower_current
    variable ratio
    variable reserve
    set fixed [expr {$opamp_current + 2 * $iref + $generator_current + $follower_current}]
    set usable [expr {(1.0 - $reserve) * $idd}]
    set m1 [expr {($usable - $fixed) / (1.0 + 1.0 / $ratio)}]
    if {$m1 < 5e-3} {
        ::bocsize::fail "-idd: [ma $idd] mA leaves [ma $m1] mA for M1, below the 5 mA that a class-A stage for the output P1dB needs"
    }

    # mirror legs in steps of a quarter of IREF
    set legs [expr {max(4, int(floor(4.0 * $m1 / $ratio / $iref)))}]
    set replica [expr {$legs * $iref / 4.0}]
    set m1 [expr {$replica * $ratio}]
    return [dict create m1 $m1 replica $replica replica_legs $legs \
        generator $generator_current follower $follower_current opamp $opamp_current \
        iref $iref fixed $fixed reserve [expr {$reserve * $idd}]]
}

proc ::bocsize::driver::tables {device} {
    set result {}
    foreach {corner section temp} {tt mos_tt 27 slow_hot mos_ss 85 fast_cold mos_ff -40} {
        dict set result $corner [::bocsize::lut::table $device $section $temp]
    }
    return $result
}

proc ::bocsize::driver::round_to {value step} {
    expr {max($step, round($value / $step) * $step)}
}

# main pair and replica from the tables at the typical corner
proc ::bocsize::driver::size_devices {cs cg vdd budget} {
    variable m1_length
    variable m1_gmid
    variable m2_length
    variable m2_gmid
    variable ratio
    variable m1r_fingers
    variable m2r_fingers
    variable vx_target
    variable feed_drop
    variable follower_current
    variable iref

    set lv [dict get [tables $cs] tt]
    set hv [dict get [tables $cg] tt]
    set current [dict get $budget m1]

    # M1 at Vds = Vx
    set vgs1 [::bocsize::lut::vgs_for_gmid $lv $m1_length $m1_gmid $vx_target 0.0]
    set density1 [::bocsize::lut::at $lv $m1_length $vgs1 $vx_target 0.0 id]
    set fingers1 [expr {$ratio * $m1r_fingers}]
    set finger1 [round_to [expr {$current / $density1 / $fingers1}] 0.01]
    ::bocsize::say [format "driver: M1 %s L %.2f um, gm/ID %.1f, Vgs %.3f V, %d fingers of %.2f um" \
        $cs $m1_length $m1_gmid $vgs1 $fingers1 $finger1]

    # M2 at its real source-to-body voltage
    set vds2 [expr {$vdd - $feed_drop - $vx_target}]
    set vgs2 [::bocsize::lut::vgs_for_gmid $hv $m2_length $m2_gmid $vds2 $vx_target]
    set density2 [::bocsize::lut::at $hv $m2_length $vgs2 $vds2 $vx_target id]
    set fingers2 [expr {$ratio * $m2r_fingers}]
    set finger2 [round_to [expr {$current / $density2 / $fingers2}] 0.01]
    if {$finger2 > 10.0} {
        set finger2 10.0
    }
    ::bocsize::say [format "driver: M2 %s L %.2f um at Vsb %.2f V, gm/ID %.1f, Vgs %.3f V, %d fingers of %.2f um" \
        $cg $m2_length $vx_target $m2_gmid $vgs2 $fingers2 $finger2]

    set sizes [dict create \
        m1_w [expr {$fingers1 * $finger1}] m1_l $m1_length m1_ng $fingers1 \
        m2_w [expr {$fingers2 * $finger2}] m2_l $m2_length m2_ng $fingers2 \
        m1r_w [expr {$m1r_fingers * $finger1}] m1r_l $m1_length m1r_ng $m1r_fingers \
        m2r_w [expr {$m2r_fingers * $finger2}] m2r_l $m2_length m2r_ng $m2r_fingers]

    # VCG generator at M2's current density
    set density [expr {$current / ($fingers2 * $finger2)}]
    set fingers [expr {max(1, round([dict get $budget generator] / $density / $finger2))}]
    dict set sizes m2b_w [expr {$fingers * $finger2}]
    dict set sizes m2b_l $m2_length
    dict set sizes m2b_ng $fingers

    # mirrors: a unit finger of 5 um, four fingers carry IREF
    foreach {name fingers} [list mn0 2 mn1 2 mn2 1 mp0 4 \
            mp1 [dict get $budget replica_legs] \
            mp2 [expr {int(round(4.0 * [dict get $budget generator] / $iref))}]] {
        dict set sizes ${name}_w [expr {$fingers * 5.0}]
        dict set sizes ${name}_l 1.0
        dict set sizes ${name}_ng $fingers
    }

    # source follower of the replica, long so that its pull-up stays weak
    dict set sizes msf_w 5.0
    dict set sizes msf_l 2.0
    dict set sizes msf_ng 1

    # two thin-oxide diodes hold VREP under the 1.65 V rating when IREF arrives before VCG is up
    dict set sizes mc_w 10.0
    dict set sizes mc_l $m1_length
    dict set sizes mc_ng 1
    return $sizes
}

# resistance of rppd strips against length, at each resistor corner
proc ::bocsize::driver::rppd_fit {folder} {
    variable gate_width
    set widths [list 1 2 [expr {int($gate_width)}]]
    set deck "* rppd calibration\n.lib cornerRES.lib res_typ\n"
    set index 0
    foreach width $widths {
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
    foreach width $widths {a b} $numbers {
        set slope [expr {($b - $a) / 10.0}]
        dict set fit $width [list [expr {$a - 10.0 * $slope}] $slope]
    }
    return $fit
}

proc ::bocsize::driver::rppd_length {fit width resistance} {
    lassign [dict get $fit [expr {int(round($width))}]] offset slope
    set length [expr {($resistance - $offset) / $slope}]
    if {$length < 1.0} {::bocsize::fail "an rppd of $resistance ohm at $width um is shorter than 1 um"}
    return [round_to $length 0.01]
}

proc ::bocsize::driver::rppd_value {fit width length} {
    lassign [dict get $fit [expr {int(round($width))}]] offset slope
    expr {$offset + $slope * $length}
}

# MIM side for a capacitance, square units
proc ::bocsize::driver::mim_text {capacitance} {
    set side [format %.2f [mim_side $capacitance]]
    return "w=${side}u l=${side}u"
}

proc ::bocsize::driver::mim_side {capacitance} {
    variable mim_area
    variable mim_perimeter
    set a $mim_area
    set b [expr {4.0 * $mim_perimeter}]
    set side [expr {(-$b + sqrt($b * $b + 4.0 * $a * $capacitance)) / (2.0 * $a)}]
    return [round_to $side 0.01]
}

proc ::bocsize::driver::mim_value {side} {
    variable mim_area
    variable mim_perimeter
    expr {$mim_area * $side * $side + 4.0 * $mim_perimeter * $side}
}

proc ::bocsize::driver::size_passives {sizes budget fit} {
    variable vx_target
    variable generator_width
    variable feedback_cap

    # VCG generator resistor sets Vx
    set current [expr {[dict get $budget iref] * [dict get $sizes mp2_ng] / 4.0}]
    dict set sizes rb_w $generator_width
    dict set sizes rb_l [rppd_length $fit $generator_width [expr {$vx_target / $current}]]

    # bypass and compensation units of at most 50 um
    foreach {name total count} {ct 1e-12 1 ccg 10e-12 3 cbo 10e-12 3} {
        dict set sizes ${name}_w [mim_side [expr {$total / $count}]]
        dict set sizes ${name}_l [dict get $sizes ${name}_w]
        dict set sizes ${name}_count $count
    }
    dict set sizes cf_w [mim_side $feedback_cap]
    dict set sizes cf_l [dict get $sizes cf_w]
    dict set sizes cf_count 1

    # placeholder XRG and feedback
    variable gate_width
    variable gate_lengths
    dict set sizes rg_w $gate_width
    dict set sizes rg_l [lindex $gate_lengths 0]
    dict set sizes rf_w 2.0
    dict set sizes rf_l [rppd_length $fit 2 2000]
    return $sizes
}

# netlists of the sized cell, without the feedback branch for the Y run
proc ::bocsize::driver::netlists {sizes {feedback 1}} {
    set text [::bocsize::writer::cascode_spice "bocsize driver" $sizes]
    set driver [::bocsize::writer::driver_spice "bocsize driver" $sizes]
    if {!$feedback} {
        set driver [join [lsearch -all -inline -not -regexp [split $driver \n] {^X(RF|CF)}] \n]
    }
    return "$text\n$driver"
}

proc ::bocsize::driver::corner_header {corner} {
    set spec [::bocsize::corner $corner]
    dict with spec {}
    return ".lib cornerMOSlv.lib $mos\n.lib cornerMOShv.lib $mos\n.lib cornerRES.lib $res\n.lib cornerCAP.lib $cap\n.temp $temp\n.param vdd=$vdd\n"
}

# add the wiring allowance to the core
proc ::bocsize::driver::with_wiring {text fingers} {
    variable coupling_per_finger
    set coupling [format %.4g [expr {$coupling_per_finger * $fingers}]]
    if {[string first ".ends bocamp_cascode" $text] < 0} {
        ::bocsize::fail "no bocamp_cascode subcircuit to add the wiring allowance to"
    }
    string map [list ".ends bocamp_cascode" "CWIRE RFOUT X $coupling\n.ends bocamp_cascode"] $text
}

# operating point and two-port Y of the cell with ideal port blocks
proc ::bocsize::driver::admittance_run {folder corner sizes budget} {
    variable bias_inductor
    variable feed_drop
    set rbias [::bocsize::rf::inductor_resistance $bias_inductor]
    set rfeed [expr {$feed_drop / [dict get $budget m1]}]
    set deck "* bocsize driver admittance run at $corner\n[corner_header $corner]"
    append deck [with_wiring [netlists $sizes 0] [dict get $sizes m2_ng]]
    append deck "
VDD vdd 0 {vdd}
IREF vdd iref 100u
xdut rfin rfout vbo vrep iref vdd 0 bocamp_driver
EBUF vbo 0 vrep 0 1
LB vbo nb $bias_inductor
RB nb rfin $rbias
LF vdd nf 1
RF nf rfout $rfeed
CB1 rfin p1 1
CB2 rfout p2 1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
op
let idd = -i(vdd)
print v(rfin) v(xdut.x1.x) v(xdut.vcg) v(vrep) v(xdut.xr) v(xdut.vtop) idd > op.txt
set wr_singlescale
"
    # the band for gain, the decade sweep for conductance and K
    foreach {file sweep} {band.txt {lin 21 1.8e9 2.3e9} wide.txt {dec 20 1e8 1e10}} {
        append deck "sp $sweep\n"
        set columns {}
        foreach term {1_1 1_2 2_1 2_2} {
            set name y[string map {_ {}} $term]
            append deck "let ${name}r = real(Y_$term)\nlet ${name}i = imag(Y_$term)\n"
            lappend columns ${name}r ${name}i
        }
        append deck "wrdata $file $columns\n"
    }
    append deck ".endc\n.end\n"
    ::bocsize::ngspice $folder admittance $deck
    set op [::bocsize::read_file [file join $folder op.txt]]
    set dc {}
    foreach {key pattern} {rfin {v\(rfin\)} vx {v\(xdut.x1.x\)} vcg {v\(xdut.vcg\)} vrep {v\(vrep\)} xr {v\(xdut.xr\)} vtop {v\(xdut.vtop\)} idd {idd}} {
        if {![regexp "$pattern = (\[-0-9.e+\]+)" $op -> value]} {
            ::bocsize::fail "admittance run at $corner printed no $key"
        }
        dict set dc $key $value
    }
    return [dict create dc $dc band [read_y [file join $folder band.txt]] wide [read_y [file join $folder wide.txt]]]
}

# wrdata rows: frequency then eight columns
proc ::bocsize::driver::read_y {path} {
    set rows {}
    foreach line [split [::bocsize::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 9 || ![string is double -strict [lindex $line 0]]} {
            ::bocsize::fail "unparsed line in $path: $line"
        }
        lassign $line f a b c d e g h k
        lappend rows [list $f [list [list $a $b] [list $c $d] [list $e $g] [list $h $k]]]
    }
    if {[llength $rows] < 5} {::bocsize::fail "$path holds [llength $rows] frequencies"}
    return $rows
}

# feedback branch added to the Y matrix
proc ::bocsize::driver::with_feedback {y f resistance capacitance} {
    set z [::bocsize::rf::add [::bocsize::rf::c $resistance] [::bocsize::rf::capacitor_z $f $capacitance]]
    set yf [::bocsize::rf::inv $z]
    set minus [::bocsize::rf::scale $yf -1.0]
    lassign $y y11 y12 y21 y22
    list [::bocsize::rf::add $y11 $yf] [::bocsize::rf::add $y12 $minus] \
         [::bocsize::rf::add $y21 $minus] [::bocsize::rf::add $y22 $yf]
}

proc ::bocsize::driver::interpolate_y {rows f} {
    set previous ""
    foreach row $rows {
        lassign $row frequency y
        if {$frequency >= $f} {
            if {$previous eq "" || $frequency == $f} {return $y}
            lassign $previous f0 y0
            set t [expr {($f - $f0) / ($frequency - $f0)}]
            set result {}
            foreach a $y0 b $y {
                lappend result [::bocsize::rf::add [::bocsize::rf::scale $a [expr {1 - $t}]] [::bocsize::rf::scale $b $t]]
            }
            return $result
        }
        set previous $row
    }
    ::bocsize::fail "frequency $f is outside the admittance run"
}

# match networks as ABCD at one frequency, with corner factors on the MIMs
proc ::bocsize::driver::input_abcd {match f capfactor} {
    set parts {}
    lappend parts [::bocsize::rf::series [::bocsize::rf::capacitor_z $f [expr {[dict get $match in_block] * $capfactor}]]]
    if {[dict get $match in_series_l] > 0} {
        lappend parts [::bocsize::rf::series [::bocsize::rf::inductor_z $f [dict get $match in_series_l]]]
    }
    if {[dict get $match in_shunt_c] > 0} {
        lappend parts [::bocsize::rf::shunt [::bocsize::rf::inv [::bocsize::rf::capacitor_z $f [expr {[dict get $match in_shunt_c] * $capfactor}]]]]
    }
    if {[dict get $match in_shunt_l] > 0} {
        set z [::bocsize::rf::add [::bocsize::rf::inductor_z $f [dict get $match in_shunt_l]] [::bocsize::rf::capacitor_z $f 100e-12]]
        lappend parts [::bocsize::rf::shunt [::bocsize::rf::inv $z]]
    }
    ::bocsize::rf::chain {*}$parts
}

proc ::bocsize::driver::output_abcd {match f capfactor} {
    ::bocsize::rf::chain \
        [::bocsize::rf::shunt [::bocsize::rf::inv [::bocsize::rf::inductor_z $f [dict get $match out_feed_l]]]] \
        [::bocsize::rf::series [::bocsize::rf::capacitor_z $f [expr {[dict get $match out_block] * $capfactor}]]]
}

# impedance into port 2 of an ABCD loaded at port 1, and into port 1 loaded at port 2
proc ::bocsize::driver::into_port1 {abcd load} {
    lassign $abcd a b c d
    ::bocsize::rf::div [::bocsize::rf::add [::bocsize::rf::scale $a $load] $b] [::bocsize::rf::add [::bocsize::rf::scale $c $load] $d]
}
proc ::bocsize::driver::into_port2 {abcd source} {
    lassign $abcd a b c d
    ::bocsize::rf::div [::bocsize::rf::add [::bocsize::rf::scale $d $source] $b] [::bocsize::rf::add [::bocsize::rf::scale $c $source] $a]
}

# synthesise output and input L networks at band centre
proc ::bocsize::driver::synthesise {y rload} {
    set f 1.95e9
    set w [::bocsize::rf::omega $f]
    lassign $y y11 y12 y21 y22
    set ys [::bocsize::rf::c 0.02]
    set match {}
    for {set pass 0} {$pass < 6} {incr pass} {
        # output: shunt feed inductor and series block into 50 ohm
        set yout [::bocsize::rf::sub $y22 [::bocsize::rf::div [::bocsize::rf::mul $y12 $y21] [::bocsize::rf::add $y11 $ys]]]
        set bout [lindex $yout 1]
        set feedloss 0.0
        if {[dict exists $match out_feed_l]} {
            set feedloss [expr {1.0 / (10.0 * $w * [dict get $match out_feed_l])}]
        }
        set gseries [expr {1.0 / $rload - $feedloss}]
        if {$gseries <= 0 || 1.0 / $gseries <= 50.0} {
            ::bocsize::fail "the load line of [format %.0f $rload] ohm cannot be reached with a series block into 50 ohm"
        }
        set x [expr {sqrt(50.0 / $gseries - 2500.0)}]
        set bseries [expr {$x * $gseries / 50.0}]
        set need [expr {$bout + $bseries}]
        if {$need <= 0} {::bocsize::fail "the cascode output is inductive at band centre; no shunt feed inductor fits"}
        dict set match out_feed_l [expr {1.0 / ($w * $need)}]
        dict set match out_block [expr {1.0 / ($w * $x)}]

        # input: series block, optional series L, shunt C or L
        set load [::bocsize::rf::inv [into_port1 [output_abcd $match $f 1.0] 50.0]]
        set yin [::bocsize::rf::sub $y11 [::bocsize::rf::div [::bocsize::rf::mul $y12 $y21] [::bocsize::rf::add $y22 $load]]]
        lassign $yin gin bin
        if {$gin <= 0} {return [dict create error "input conductance [format %.2f [expr {$gin * 1e3}]] mS at band centre"]}
        if {1.0 / $gin <= 50.0} {return [dict create error "input resistance [format %.1f [expr {1.0 / $gin}]] ohm is below 50 ohm"]}
        set xs [expr {sqrt(50.0 / $gin - 2500.0)}]
        dict set match in_series_l 0.0
        dict set match in_shunt_c 0.0
        dict set match in_shunt_l 0.0
        set shunt [expr {-$bin - $xs * $gin / 50.0}]
        if {$shunt >= 0} {
            dict set match in_block [expr {1.0 / ($w * $xs)}]
            if {$shunt > 0} {dict set match in_shunt_c [expr {$shunt / $w}]}
        } else {
            set shunt [expr {-$bin + $xs * $gin / 50.0}]
            dict set match in_block 20e-12
            if {$shunt >= 0} {
                dict set match in_series_l [expr {($xs + 1.0 / ($w * 20e-12)) / $w}]
                if {$shunt > 0} {dict set match in_shunt_c [expr {$shunt / $w}]}
            } else {
                dict set match in_block [expr {1.0 / ($w * $xs)}]
                dict set match in_shunt_l [expr {1.0 / ($w * (-$bin - $xs * $gin / 50.0) * -1.0)}]
            }
        }
        set ys [::bocsize::rf::inv [into_port2 [input_abcd $match $f 1.0] 50.0]]
    }
    return $match
}

# figures of one corner from its Y rows and the networks
proc ::bocsize::driver::figures {result match resistance capacitance capfactor resfactor} {
    set gain_min 1e9
    set gain_center 0.0
    foreach row [dict get $result band] {
        lassign $row f y
        set y [with_feedback $y $f [expr {$resistance * $resfactor}] [expr {$capacitance * $capfactor}]]
        set total [::bocsize::rf::chain [input_abcd $match $f $capfactor] [::bocsize::rf::y_to_abcd $y] [output_abcd $match $f $capfactor]]
        set s [::bocsize::rf::abcd_to_s $total]
        set gain [::bocsize::rf::db [lindex $s 2]]
        set gain_min [expr {min($gain_min, $gain)}]
        if {abs($f - 1.95e9) < 1e6} {set gain_center $gain}
    }
    set gin_min 1e9
    set k_min 1e9
    set delta_max 0.0
    set mu_min 1e9
    foreach row [concat [dict get $result wide] [dict get $result band]] {
        lassign $row f y
        set y [with_feedback $y $f [expr {$resistance * $resfactor}] [expr {$capacitance * $capfactor}]]
        lassign $y y11 y12 y21 y22
        set load [::bocsize::rf::inv [into_port1 [output_abcd $match $f $capfactor] 50.0]]
        set yin [::bocsize::rf::sub $y11 [::bocsize::rf::div [::bocsize::rf::mul $y12 $y21] [::bocsize::rf::add $y22 $load]]]
        set gin_min [expr {min($gin_min, [lindex $yin 0])}]
        set total [::bocsize::rf::chain [input_abcd $match $f $capfactor] [::bocsize::rf::y_to_abcd $y] [output_abcd $match $f $capfactor]]
        set s [::bocsize::rf::abcd_to_s $total]
        set k_min [expr {min($k_min, [::bocsize::rf::rollett $s])}]
        set delta_max [expr {max($delta_max, [::bocsize::rf::mag [::bocsize::rf::delta $s]])}]
        set mu_min [expr {min($mu_min, [::bocsize::rf::mu $s])}]
    }
    dict create gain_min $gain_min gain_center $gain_center gin_min $gin_min k_min $k_min delta_max $delta_max mu_min $mu_min
}

proc ::bocsize::driver::corner_factors {corner} {
    variable cap_factor
    variable res_factor
    set spec [::bocsize::corner $corner]
    list [dict get $cap_factor [dict get $spec cap]] [dict get $res_factor [dict get $spec res]]
}

# shortest stable gate resistor
proc ::bocsize::driver::choose_damping {work sizes budget fit} {
    variable gate_width
    variable gate_lengths
    variable margin_gin
    variable margin_k
    foreach length $gate_lengths {
        dict set sizes rg_w $gate_width
        dict set sizes rg_l $length
        set resistance [rppd_value $fit $gate_width $length]
        set corners {}
        foreach corner {tt slow_hot fast_cold} {
            ::bocsize::say [format "driver: admittance run at %s with XRG of %.1f ohm" $corner $resistance]
            dict set corners $corner [admittance_run [file join $work $corner] $corner $sizes $budget]
        }
        set design [choose_feedback $corners $sizes $budget $fit]
        if {$design ne ""} {
            ::bocsize::say [format "driver: XRG %.1f ohm (w %.1f um, l %.2f um) with Rf %.0f ohm" \
                $resistance $gate_width $length [dict get $design resistance]]
            dict set design sizes rg_w $gate_width
            dict set design sizes rg_l $length
            dict set design corners $corners
            return $design
        }
        ::bocsize::say [format "driver: no feedback keeps gin above %.1f mS, K above %.2f and |delta| below 1 with XRG of %.1f ohm" \
            [expr {$margin_gin * 1e3}] $margin_k $resistance]
    }
    ::bocsize::fail "no gate resistor up to [format %.1f $resistance] ohm lets a shunt feedback keep the stage unconditionally stable at every corner"
}

# worst figures over corners
proc ::bocsize::driver::worst {each} {
    if {[llength $each] == 0} {::bocsize::fail "no corner figures to take the worst of"}
    set result [dict create gain_min 1e9 gin_min 1e9 k_min 1e9 delta_max 0.0]
    foreach figures $each {
        foreach key {gain_min gin_min k_min} {
            dict set result $key [expr {min([dict get $result $key], [dict get $figures $key])}]
        }
        dict set result delta_max [expr {max([dict get $result delta_max], [dict get $figures delta_max])}]
    }
    return $result
}

# reason a design misses the margins
proc ::bocsize::driver::shortfall {worst} {
    variable margin_gin
    variable margin_k
    if {[dict get $worst gin_min] < $margin_gin} {return "input conductance below the margin"}
    if {[dict get $worst k_min] < $margin_k || [dict get $worst delta_max] >= 1.0} {
        return "not unconditionally stable with the margin"
    }
    return ""
}

# feedback with the most gain
proc ::bocsize::driver::choose_feedback {corners sizes budget fit} {
    variable feedback_choices
    variable feedback_width
    set capacitance [mim_value [dict get $sizes cf_w]]
    set rload [load_line $budget]
    set tt [interpolate_y [dict get $corners tt band] 1.95e9]
    set best ""
    ::bocsize::say "driver: load line [format %.1f $rload] ohm; feedback search (worst corner figures)"
    foreach target $feedback_choices {
        set length [rppd_length $fit $feedback_width $target]
        set resistance [rppd_value $fit $feedback_width $length]
        set match [synthesise [with_feedback $tt 1.95e9 $resistance $capacitance] $rload]
        if {[dict exists $match error]} {
            ::bocsize::say [format "  Rf %6.0f ohm: no match (%s)" $resistance [dict get $match error]]
            continue
        }
        set each {}
        dict for {corner result} $corners {
            lassign [corner_factors $corner] capfactor resfactor
            lappend each [figures $result $match $resistance $capacitance $capfactor $resfactor]
        }
        set worst [worst $each]
        set why [shortfall $worst]
        set ok [expr {$why eq ""}]
        ::bocsize::say [format "  Rf %6.0f ohm: gain %5.2f dB, gin %6.2f mS, K %5.3f, |delta| %5.3f%s" $resistance \
            [dict get $worst gain_min] [expr {[dict get $worst gin_min] * 1e3}] [dict get $worst k_min] \
            [dict get $worst delta_max] [expr {$ok ? "" : "  ($why)"}]]
        if {$ok && ($best eq "" || [dict get $worst gain_min] > [dict get $best worst gain_min])} {
            set best [dict create worst $worst match $match resistance $resistance length $length]
        }
    }
    if {$best eq ""} {return ""}
    dict set best sizes [dict create rf_w $feedback_width rf_l [dict get $best length]]
    dict set best capacitance $capacitance
    dict set best rload $rload
    return $best
}

proc ::bocsize::driver::load_line {budget} {
    variable drain_power
    set current [dict get $budget m1]
    expr {2.0 * $drain_power / ($current * $current)}
}

# DC prediction from the tables: mirrors, generator, cascode node
proc ::bocsize::driver::predict_dc {cs cg corner sizes budget fit match} {
    set spec [::bocsize::corner $corner]
    set vdd [dict get $spec vdd]
    set lv [dict get [tables $cs] $corner]
    set hv [dict get [tables $cg] $corner]
    set hp [dict get [tables sg13_hv_pmos] $corner]
    lassign [corner_factors $corner] capfactor resfactor
    set iref [dict get $budget iref]

    # reference diode and the PMOS diode it feeds
    set vref [::bocsize::lut::vgs_for_density $hv 1.0 [expr {$iref / [dict get $sizes mn0_w]}] 1.0 0.0]
    set vref [::bocsize::lut::vgs_for_density $hv 1.0 [expr {$iref / [dict get $sizes mn0_w]}] $vref 0.0]
    set ipb $iref
    for {set pass 0} {$pass < 4} {incr pass} {
        set vsg [::bocsize::lut::vgs_for_density $hp 1.0 [expr {$ipb / [dict get $sizes mp0_w]}] 1.0 0.0]
        set vsg [::bocsize::lut::vgs_for_density $hp 1.0 [expr {$ipb / [dict get $sizes mp0_w]}] $vsg 0.0]
        set ipb [expr {[::bocsize::lut::at $hv 1.0 $vref [expr {$vdd - $vsg}] 0.0 id] * [dict get $sizes mn1_w]}]
    }
    set pdensity [expr {$ipb / [dict get $sizes mp0_w]}]
    set wf2 [expr {[dict get $sizes m2_w] / [dict get $sizes m2_ng]}]

    # generator branch: M2B diode on the rppd
    set resistance [expr {[rppd_value $fit [dict get $sizes rb_w] [dict get $sizes rb_l]] * $resfactor}]
    set igen [expr {$pdensity * [dict get $sizes mp2_w]}]
    for {set pass 0} {$pass < 6} {incr pass} {
        set vrb [expr {$igen * $resistance}]
        set vgs [::bocsize::lut::vgs_for_density $hv [dict get $sizes m2b_l] [expr {$igen / [dict get $sizes m2b_w]}] 1.2 $vrb]
        set vgs [::bocsize::lut::vgs_for_density $hv [dict get $sizes m2b_l] [expr {$igen / [dict get $sizes m2b_w]}] $vgs $vrb]
        set vcg [expr {$vrb + $vgs}]
        set vsd [expr {$vdd - $vcg}]
        set igen [expr {$pdensity * [dict get $sizes mp2_w] * [pmos_clm $hp $vsg $vsd 1.0]}]
    }

    # replica branch current, then M1 from the replica ratio
    set ireplica [expr {$pdensity * [dict get $sizes mp1_w]}]
    set im1 [expr {$ireplica * [dict get $sizes m1_w] / [dict get $sizes m1r_w]}]
    set rfeed [::bocsize::rf::inductor_resistance [dict get $match out_feed_l]]
    set vx 1.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set vd [expr {$vdd - $im1 * $rfeed}]
        set vgs2 [::bocsize::lut::vgs_for_density $hv [dict get $sizes m2_l] [expr {$im1 / [dict get $sizes m2_w]}] [expr {$vd - $vx}] $vx]
        set vx [expr {$vcg - $vgs2}]
    }

    # replica node: M2R source follows the same density
    set vxr [expr {$vcg - [::bocsize::lut::vgs_for_density $hv [dict get $sizes m2r_l] [expr {$ireplica / [dict get $sizes m2r_w]}] 0.6 $vx]}]
    set vrep [::bocsize::lut::vgs_for_density $lv [dict get $sizes m1r_l] [expr {$ireplica / [dict get $sizes m1r_w]}] $vxr 0.0]
    set density_main [::bocsize::lut::at $lv [dict get $sizes m1_l] $vrep $vx 0.0 id]
    set density_replica [::bocsize::lut::at $lv [dict get $sizes m1r_l] $vrep $vxr 0.0 id]
    set im1 [expr {$ireplica * [dict get $sizes m1_w] / [dict get $sizes m1r_w] * $density_main / $density_replica}]
    set gm [expr {[::bocsize::lut::at $lv [dict get $sizes m1_l] $vrep $vx 0.0 gm] * [dict get $sizes m1_w]}]

    # class-A peak: twice the current at the same VCG
    set vx_peak $vx
    for {set pass 0} {$pass < 8} {incr pass} {
        set vgs_peak [::bocsize::lut::vgs_for_density $hv [dict get $sizes m2_l] [expr {2 * $im1 / [dict get $sizes m2_w]}] 1.0 $vx_peak]
        set vx_peak [expr {$vcg - $vgs_peak}]
    }
    set vgs1_peak [::bocsize::lut::vgs_for_density $lv [dict get $sizes m1_l] [expr {2 * $im1 / [dict get $sizes m1_w]}] $vx_peak 0.0]
    set vth1 [::bocsize::lut::at $lv [dict get $sizes m1_l] $vgs1_peak $vx_peak 0.0 vth]

    set follower [expr {$iref * [dict get $sizes mn2_w] / [dict get $sizes mn0_w]}]
    set total [expr {$iref + $ipb + $igen + $ireplica + $follower + $im1}]
    dict create vdd $vdd im1 $im1 gm $gm vx $vx vcg $vcg vrep $vrep vxr $vxr ireplica $ireplica \
        igen $igen total $total vx_peak $vx_peak overdrive_peak [expr {$vgs1_peak - $vth1}]
}

# PMOS mirror output against its diode, from the table
proc ::bocsize::driver::pmos_clm {table vsg vsd length} {
    set diode [::bocsize::lut::at $table $length $vsg $vsg 0.0 id]
    set output [::bocsize::lut::at $table $length $vsg [expr {min($vsd, 3.2)}] 0.0 id]
    expr {$output / $diode}
}

proc ::bocsize::driver::check_headroom {predicted} {
    dict for {corner values} $predicted {
        if {[dict get $values vx_peak] < [dict get $values overdrive_peak]} {
            ::bocsize::fail [format "M1 leaves saturation at %s at twice the bias current (Vx %.3f V, overdrive %.3f V)" \
                $corner [dict get $values vx_peak] [dict get $values overdrive_peak]]
        }
    }
}

# match subcircuits for the fixture
proc ::bocsize::driver::match_spice {match} {
    variable generator
    set lines [list "* Generated by $generator: lumped match networks, inductors with Q = 10 at 1.95 GHz"]
    lappend lines ".subckt bocamp_inductor a b l=10n" "L1 a m {l}" "R1 m b {2*3.14159265358979*1.95e9*l/10}" ".ends bocamp_inductor" ""
    lappend lines ".subckt bocamp_match_in P RFIN VSS"
    set block [mim_text [dict get $match in_block]]
    if {[dict get $match in_series_l] > 0} {
        lappend lines "XCB P N1 cap_cmim $block"
        lappend lines "XLS N1 RFIN bocamp_inductor l=[format %.4g [dict get $match in_series_l]]"
    } else {
        lappend lines "XCB P RFIN cap_cmim $block"
    }
    if {[dict get $match in_shunt_c] > 0} {
        lappend lines "XCSH RFIN VSS cap_cmim [mim_text [dict get $match in_shunt_c]]"
    }
    if {[dict get $match in_shunt_l] > 0} {
        lappend lines "XLSH RFIN N2 bocamp_inductor l=[format %.4g [dict get $match in_shunt_l]]"
        lappend lines "XCSB N2 VSS cap_cmim [mim_text 100e-12]"
    }
    lappend lines ".ends bocamp_match_in" ""
    lappend lines ".subckt bocamp_match_out RFOUT P VDD VSS"
    lappend lines "XLF VDD RFOUT bocamp_inductor l=[format %.4g [dict get $match out_feed_l]]"
    lappend lines "XCO RFOUT P cap_cmim [mim_text [dict get $match out_block]]"
    lappend lines ".ends bocamp_match_out"
    return "[join $lines \n]\n"
}

proc ::bocsize::driver::write_views {folder sizes match} {
    variable generator
    set cascode {}
    set driver {}
    dict for {name value} $sizes {
        if {[regexp {^(m1|m2|rg)_} $name]} {
            dict set cascode $name $value
        } else {
            dict set driver $name $value
        }
    }
    ::bocsize::write_file [file join $folder bocamp_cascode.params.tcl] [::bocsize::writer::params_text $generator bocamp_cascode $cascode]
    ::bocsize::write_file [file join $folder bocamp_driver.params.tcl] [::bocsize::writer::params_text $generator bocamp_driver $driver]
    ::bocsize::write_file [file join $folder bocamp_cascode.spice] [::bocsize::writer::cascode_spice $generator $cascode]
    ::bocsize::write_file [file join $folder bocamp_driver.spice] [::bocsize::writer::driver_spice $generator $driver]
    ::bocsize::write_file [file join $folder bocamp_cascode.sym] [::bocsize::writer::cascode_symbol $generator]
    ::bocsize::write_file [file join $folder bocamp_driver.sym] [::bocsize::writer::driver_symbol $generator]
    ::bocsize::write_file [file join $folder bocamp_match.spice] [match_spice $match]
    ::bocsize::say "driver: wrote $folder/bocamp_cascode.{params.tcl,spice,sym}, $folder/bocamp_driver.{params.tcl,spice,sym}, $folder/bocamp_match.spice"
}

# netlists and symbols again from committed params, for planted size changes
proc ::bocsize::driver::views_from_params {folder} {
    variable generator
    set cascode [::bocsize::writer::params_read [file join $folder bocamp_cascode.params.tcl]]
    set driver [::bocsize::writer::params_read [file join $folder bocamp_driver.params.tcl]]
    ::bocsize::write_file [file join $folder bocamp_cascode.spice] [::bocsize::writer::cascode_spice $generator $cascode]
    ::bocsize::write_file [file join $folder bocamp_driver.spice] [::bocsize::writer::driver_spice $generator $driver]
    ::bocsize::write_file [file join $folder bocamp_cascode.sym] [::bocsize::writer::cascode_symbol $generator]
    ::bocsize::write_file [file join $folder bocamp_driver.sym] [::bocsize::writer::driver_symbol $generator]
    ::bocsize::say "driver: netlists and symbols in $folder rewritten from its params"
}

proc ::bocsize::driver::report {folder budget sizes predicted corners design idd} {
    variable generator
    set lines [list "# Generated by $generator: predicted figures, tables for DC and admittance runs for RF" \
        "corner im1_ma gm_ms vx vcg total_ma gain_min_db gin_min_ms k_min delta_max mu_min"]
    ::bocsize::say "\ndriver: predictions (tables for DC, admittance runs and lumped match for RF)"
    ::bocsize::say [format "  %-10s %7s %7s %7s %7s %8s %8s %8s %7s %7s %7s %7s" corner "M1 mA" "gm mS" "Vx V" "VCG V" "total mA" "gain dB" "gin mS" "K min" "|D| max" "mu min" "op Vx"]
    dict for {corner values} $predicted {
        lassign [corner_factors $corner] capfactor resfactor
        set rf [figures [dict get $corners $corner] [dict get $design match] [dict get $design resistance] \
            [dict get $design capacitance] $capfactor $resfactor]
        ::bocsize::say [format "  %-10s %7.2f %7.1f %7.3f %7.3f %8.2f %8.2f %8.2f %7.2f %7.3f %7.4f %7.3f" $corner \
            [expr {[dict get $values im1] * 1e3}] [expr {[dict get $values gm] * 1e3}] \
            [dict get $values vx] [dict get $values vcg] [expr {[dict get $values total] * 1e3}] \
            [dict get $rf gain_min] [expr {[dict get $rf gin_min] * 1e3}] [dict get $rf k_min] \
            [dict get $rf delta_max] [dict get $rf mu_min] [dict get $corners $corner dc vx]]
        lappend lines [format "%s %.4f %.3f %.4f %.4f %.4f %.3f %.3f %.3f %.3f %.4f" $corner \
            [expr {[dict get $values im1] * 1e3}] [expr {[dict get $values gm] * 1e3}] \
            [dict get $values vx] [dict get $values vcg] [expr {[dict get $values total] * 1e3}] \
            [dict get $rf gain_min] [expr {[dict get $rf gin_min] * 1e3}] [dict get $rf k_min] [dict get $rf delta_max] [dict get $rf mu_min]]
    }
    ::bocsize::write_file [file join $folder bocamp_driver.predicted] "[join $lines \n]\n"
    set tt [dict get $predicted tt]
    ::bocsize::say "\ndriver: supply budget at tt"
    foreach {label value} [list \
        "M1 (main stack)" [dict get $tt im1] \
        "replica stack" [dict get $tt ireplica] \
        "VCG generator" [dict get $tt igen] \
        "IREF and its mirror" [expr {2 * [dict get $budget iref]}] \
        "replica follower" [dict get $budget follower] \
        "op-amp (reserved)" [dict get $budget opamp] \
        "reserve (15 %)" [dict get $budget reserve]] {
        ::bocsize::say [format "  %-22s %6.2f mA" $label [expr {$value * 1e3}]]
    }
    set total [expr {[dict get $tt total] + [dict get $budget opamp]}]
    ::bocsize::say [format "  %-22s %6.2f mA of %.2f mA" "total without reserve" [expr {$total * 1e3}] [expr {$idd * 1e3}]]
    ::bocsize::say [format "  %-22s %6.2f mA (trim span -10 %% to +7.5 %% on the replica mirror)" "at the top trim code" \
        [expr {($total + 0.075 * ([dict get $tt im1] + [dict get $tt ireplica])) * 1e3}]]
}
