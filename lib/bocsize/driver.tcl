# Driver sizing

namespace eval ::bocsize::driver {
    # budget parts in A, and the replica ratio N
    variable iref 100e-6
    variable m1_current 18e-3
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
    variable feedback_cap 3e-12
    variable feedback_width 2.0
    variable generator_width 1.0
    variable margin_gin 0.5e-3
    variable margin_k 1.05
    variable feedback_choices {5000 4000 3300 2700 2200 1800 1500 1200 1000 820 680 560}

    # ideal follower in place of the op-amp in the admittance runs
    variable opamp_stand_in ".subckt bocamp_opamp INP INN PB VDD VSS OUT\nEBUF OUT VSS INP VSS 1\n.ends bocamp_opamp\n"

    # M2 gate resistor lengths
    variable gate_width 20.0
    variable gate_lengths {0.5 0.75 1.0 1.25 1.5 2.0 2.5 3.0}

    # wiring allowance per M2 finger
    # The drawn core keeps X and RFOUT apart outside M2's rows, and the rows' interleaved Metal1
    # contact columns alone couple about 0.63 fF per finger after extraction, so 0.75 fF is allowed.
    variable coupling_per_finger 0.75e-15

    # widest M2 finger
    variable m2_finger_max $::bocsize::lut::width

    # command options
    variable spec {
        cs  {kind word required 1 placeholder DEVICE about "common-source device" values sg13_lv_nmos}
        cg  {kind word required 1 placeholder DEVICE about "common-gate device" values sg13_hv_nmos}
        vdd {kind number required 1 unit V min 2.5 max 3.6 about "supply voltage, within the thick-oxide cascode's rating"}
        idd {kind number required 1 unit A min 1e-3 max 0.1 example 25m about "supply current budget of the cell"}
        out {kind folder default build/cells about "folder that receives the views and predictions"}
    }
    variable views_spec {
        views {kind folder required 1 about "folder whose params files are turned into netlists and symbols again"}
    }
    variable usage "bocsize driver -cs DEVICE -cg DEVICE -vdd V -idd A ?-out FOLDER?\n       bocsize driver -views FOLDER"
    variable notes "  -views FOLDER    write the netlists and symbols in FOLDER again from its params files, without sizing

Numbers take SPICE suffixes (-idd 25m is 25 mA). Tables are read from build/lut
of the current folder and built there when missing. Without -out, the views go
to build/cells of the current folder, and only 'make update-cells' copies them
into cells. A run works in build/driver/run-PID, which becomes
build/driver/last when the run succeeds."
}

proc ::bocsize::command_driver {args} {
    ::bocsize::driver::run {*}$args
}

proc ::bocsize::driver::run {args} {
    variable spec
    variable views_spec
    variable usage
    variable notes
    set started [clock seconds]

    # views from committed params
    if {"-views" in $args} {
        return [::bocsize::writer::views_command driver $views_spec $args $usage $notes \
            $::bocsize::writer::generator $::bocsize::writer::cells]
    }

    # check inputs first
    set options [::bocsize::options driver $spec $args $usage $notes]
    set cs [dict get $options cs]
    set cg [dict get $options cg]
    set vdd [dict get $options vdd]
    set idd [dict get $options idd]
    set out [::bocsize::check_folder [dict get $options out] -out [::bocsize::writer::view_files]]
    set base [::bocsize::check_folder [file join build driver] "run folder"]
    ::bocsize::simulator_ready
    ::bocsize::writer::topology
    set budget [budget $idd]

    # split the supply budget
    ::bocsize::say "driver: M1 current [ma [dict get $budget m1]] mA of [ma $idd] mA, reserve [ma [dict get $budget reserve]] mA"

    # size from the tables
    set sizes [size_devices $cs $cg $vdd $budget]

    # fit rppd
    set work [::bocsize::run_folder $base run]
    try {
        set resistor [fit_resistors [file join $work rppd]]
        set sizes [size_passives $sizes $budget $resistor]

        # damp, feed back, match
        set design [choose_damping $work $sizes $budget $resistor]
        set corners [dict get $design corners]
        dict for {name value} [dict get $design sizes] {dict set sizes $name $value}

        # re-centre M1 at tt, then run the admittance again on the final sizes
        set sizes [recentre $cs $cg $sizes $budget $resistor [dict get $design match]]
        foreach corner [::bocsize::corner_names] {
            ::bocsize::say "driver: admittance run at $corner on the re-centred sizes"
            dict set corners $corner [admittance_run [file join $work final $corner] $corner $sizes $budget]
        }
        dict set design corners $corners

        # hold the preset's bounds, then predict every corner
        check_load $corners $design
        set predicted {}
        foreach corner [::bocsize::corner_names] {
            dict set predicted $corner [predict_dc $cs $cg $corner $sizes $budget $resistor [dict get $design match]]
        }
        check_bias [dict get $predicted tt] $sizes
        check_headroom $predicted
        dict set sizes m1_id [format %.4g [highest_current $predicted]]
    } trap {BOCSIZE USER} {message} {
        ::bocsize::fail "$message (decks and logs of this run in $work)"
    }

    # write views, keep run
    set table [report $budget $predicted $corners $design $idd]
    ::bocsize::writer::write_views $out $sizes [dict get $design match] $table
    set last [file join $base last]
    if {[catch {file delete -force $last; file rename $work $last}]} {set last $work}
    ::bocsize::say "driver: decks and logs of this run in $last"
    ::bocsize::say "driver: done in [expr {[clock seconds] - $started}] s"
}

proc ::bocsize::driver::ma {amps} {format %.2f [expr {$amps * 1e3}]}

# budget: reserve, fixed branches, then M1 and its replica
proc ::bocsize::driver::budget {idd} {
    variable iref
    variable m1_current
    variable generator_current
    variable follower_current
    variable ratio
    variable reserve
    set opamp_current $::bocsize::gatebias::current
    set fixed [expr {$opamp_current + 2 * $iref + $generator_current + $follower_current}]
    set usable [expr {(1.0 - $reserve) * $idd}]
    set m1 [expr {min($m1_current, ($usable - $fixed) / (1.0 + 1.0 / $ratio))}]
    if {$m1 < 5e-3} {
        ::bocsize::fail "-idd: [ma $idd] mA leaves [ma $m1] mA for M1, below the 5 mA that a class-A stage for the output P1dB needs"
    }

    # mirror legs in steps of a quarter of IREF
    set legs [expr {max(4, int(floor(4.0 * $m1 / $ratio / $iref + 1e-9)))}]
    set replica [expr {$legs * $iref / 4.0}]
    set m1 [expr {$replica * $ratio}]
    return [dict create m1 $m1 replica $replica replica_legs $legs \
        generator $generator_current follower $follower_current opamp $opamp_current \
        iref $iref fixed $fixed reserve [expr {$reserve * $idd}]]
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
    variable iref
    variable m2_finger_max

    set lv [dict get [tables $cs] tt]
    set hv [dict get [tables $cg] tt]
    set current [dict get $budget m1]

    # M1 at Vds = Vx
    set vgs1 [::bocsize::lut::vgs_for_gmid $lv $m1_length $m1_gmid $vx_target 0.0]
    set density1 [::bocsize::lut::at $lv $m1_length $vgs1 $vx_target 0.0 id]
    set fingers1 [expr {$ratio * $m1r_fingers}]
    set finger1 [::bocsize::round_to [expr {$current / $density1 / $fingers1}] 0.01]
    ::bocsize::say [format "driver: M1 %s L %.2f um, gm/ID %.1f 1/V, Vgs %.3f V, %d fingers of %.2f um" \
        $cs $m1_length $m1_gmid $vgs1 $fingers1 $finger1]

    # M2 at its real source-to-body voltage
    set vds2 [expr {$vdd - $feed_drop - $vx_target}]
    set vgs2 [::bocsize::lut::vgs_for_gmid $hv $m2_length $m2_gmid $vds2 $vx_target]
    set density2 [::bocsize::lut::at $hv $m2_length $vgs2 $vds2 $vx_target id]
    set fingers2 [expr {$ratio * $m2r_fingers}]
    set finger2 [::bocsize::round_to [expr {$current / $density2 / $fingers2}] 0.01]
    if {$finger2 > $m2_finger_max} {
        ::bocsize::say [format "driver: M2 fingers of %.2f um held to %.2f um, the finger width of the tables, so M2 runs denser than gm/ID %.1f 1/V" \
            $finger2 $m2_finger_max $m2_gmid]
        set finger2 $m2_finger_max
    }
    ::bocsize::say [format "driver: M2 %s L %.2f um at Vsb %.2f V, gm/ID %.1f 1/V, Vgs %.3f V, %d fingers of %.2f um" \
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

    # With IREF late or absent, a weak diode stack pulls PB 0.5 V under VDD, and the trickle
    # it mirrors holds VCG and VTOP off VSS. Both nodes couple to VDD through gate capacitance
    # at power-up, before the trickle can charge their bypass. This keeps every thick-oxide
    # gate within 3.3 V of RFOUT and VDD, and the stack leaks nA once IREF has arrived.
    dict set sizes mk_w 0.5
    dict set sizes mk_l 10.0
    dict set sizes mk_ng 1
    dict set sizes mcg_w 40.0
    dict set sizes mcg_l 8.0
    dict set sizes mcg_ng 8
    dict set sizes mct_w 20.0
    dict set sizes mct_l 4.0
    dict set sizes mct_ng 4
    return $sizes
}

proc ::bocsize::driver::size_passives {sizes budget fit} {
    variable vx_target
    variable generator_width
    variable feedback_cap

    # VCG generator resistor sets Vx
    set current [expr {[dict get $budget iref] * [dict get $sizes mp2_ng] / 4.0}]
    dict set sizes rb_w $generator_width
    dict set sizes rb_l [::bocsize::passives::rppd_length $fit $generator_width [expr {$vx_target / $current}]]

    # bypass and compensation units of at most 50 um
    # XCT sets the replica loop's dominant pole, which the op-amp's input pair loads
    foreach {name total count} [list ct 3e-12 1 ccg 10e-12 3 cbo $::bocsize::gatebias::bypass 3] {
        dict set sizes ${name}_w [::bocsize::passives::mim_side [expr {$total / $count}]]
        dict set sizes ${name}_l [dict get $sizes ${name}_w]
        dict set sizes ${name}_count $count
    }
    dict set sizes cf_w [::bocsize::passives::mim_side $feedback_cap]
    dict set sizes cf_l [dict get $sizes cf_w]
    dict set sizes cf_count 1

    # placeholder XRG and feedback
    variable gate_width
    variable gate_lengths
    dict set sizes rg_w $gate_width
    dict set sizes rg_l [lindex $gate_lengths 0]
    variable feedback_width
    dict set sizes rf_w $feedback_width
    dict set sizes rf_l [::bocsize::passives::rppd_length $fit $feedback_width 2000]
    return $sizes
}

# netlists of the sized cell, without the feedback branch for the Y run
proc ::bocsize::driver::netlists {sizes {feedback 1}} {
    set generator $::bocsize::writer::generator
    set text [::bocsize::writer::cell_spice $generator bocamp_cascode $sizes]
    set driver [::bocsize::writer::cell_spice $generator bocamp_driver $sizes]
    if {!$feedback} {
        set driver [join [lsearch -all -inline -not -regexp [split $driver \n] {^X(RF|CF)}] \n]
    }
    return "$text\n$driver"
}

# add wiring allowance
proc ::bocsize::driver::with_wiring {text fingers} {
    variable coupling_per_finger
    set coupling [format %.4g [expr {$coupling_per_finger * $fingers}]]
    if {[string first ".ends bocamp_cascode" $text] < 0} {
        ::bocsize::fail "no bocamp_cascode subcircuit to add the wiring allowance to"
    }
    string map [list ".ends bocamp_cascode" "CWIRE RFOUT X $coupling\n.ends bocamp_cascode"] $text
}

# fit the drawn rppd widths
proc ::bocsize::driver::fit_resistors {folder} {
    variable generator_width
    variable feedback_width
    variable gate_width
    ::bocsize::passives::rppd_fit $folder [list $generator_width $feedback_width $gate_width]
}

# admittance run without feedback
# An ideal buffer stands in for the op-amp, whose sizing is its own command,
# and the port blocks and chokes are ideal, so that the figures are the cell's own.
proc ::bocsize::driver::admittance_run {folder corner sizes budget} {
    set bias_inductor $::bocsize::gatebias::inductor
    variable feed_drop
    variable iref
    set rbias [::bocsize::rf::inductor_resistance $bias_inductor]
    set rfeed [expr {$feed_drop / [dict get $budget m1]}]
    variable opamp_stand_in
    set netlist "$opamp_stand_in\n[with_wiring [netlists $sizes 0] [dict get $sizes m2_ng]]"
    set fixture "VDD vdd 0 {vdd}
IREF vdd iref $iref
xdut rfin rfout vbo vbo iref vdd 0 bocamp_driver
LB vbo nb $bias_inductor
RB nb rfin $rbias
LF vdd nf 1
RF nf rfout $rfeed
CB1 rfin p1 1
CB2 rfout p2 1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50"
    set probes {rfin v(rfin) vx v(xdut.x1.x) vcg v(xdut.vcg) vrep v(xdut.vrep) xr v(xdut.xr) vtop v(xdut.vtop) idd -i(vdd)}
    ::bocsize::decks::admittance $folder "bocsize driver admittance run" $corner $netlist $fixture $probes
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
        set resistance [::bocsize::passives::rppd_value $fit $gate_width $length]
        set corners {}
        foreach corner [::bocsize::corner_names] {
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

# M1 at its target at tt
# MN1 sits at PB's drain voltage and MN0 at its own gate's, so MN1 carries more
# than IREF. Its width takes that ratio out, which sets every PB leg, the
# op-amp's included.
proc ::bocsize::driver::recentre {cs cg sizes budget fit match} {
    set target [dict get $budget m1]
    for {set pass 0} {$pass < 6} {incr pass} {
        set current [dict get [predict_dc $cs $cg tt $sizes $budget $fit $match] im1]
        set error [expr {$current / $target - 1.0}]
        ::bocsize::say [format "driver: M1 %.3f mA at tt with MN1 of %.2f um (%+.2f %% against the %.2f mA target)" \
            [expr {$current * 1e3}] [dict get $sizes mn1_w] [expr {100 * $error}] [expr {$target * 1e3}]]
        if {abs($error) < 0.003} {return $sizes}
        set fingers [dict get $sizes mn1_ng]
        set finger [::bocsize::round_to [expr {[dict get $sizes mn1_w] / (1.0 + $error) / $fingers}] 0.01]
        dict set sizes mn1_w [expr {$finger * $fingers}]
    }
    ::bocsize::fail [format "M1 stays %+.2f %% off its %.2f mA at tt after re-centring MN1 six times" \
        [expr {100 * $error}] [expr {$target * 1e3}]]
}

# driver's side of the gatebias preset
# The RFIN capacitance is read at the lowest frequency of the admittance runs,
# after the bias inductor's branch to the held VBO is taken out of Y11.
proc ::bocsize::driver::check_load {corners design} {
    set gate 0.0
    dict for {corner result} $corners {
        lassign [lindex [dict get $result wide] 0] f y
        set branch [::bocsize::rf::inv [::bocsize::rf::inductor_z $f $::bocsize::gatebias::inductor]]
        set own [expr {([lindex $y 0 1] - [lindex $branch 1]) / [::bocsize::rf::omega $f]}]
        if {$own <= 0} {
            ::bocsize::fail [format "the admittance run at %s gives RFIN no capacitance at %.3g Hz (%.3g F)" $corner $f $own]
        }
        set gate [expr {max($gate, $own)}]
    }
    set match [dict get $design match]
    set rfin [expr {$gate + [dict get $match in_shunt_c]}]
    ::bocsize::gatebias::check_driver [dict create gate $rfin block [dict get $match in_block] \
        series [dict get $match in_series_l] rf [dict get $design resistance] cf [dict get $design capacitance]]
    ::bocsize::say [format "driver: RFIN capacitance %.2f pF, block %.1f pF, series %.2f nH, Rf %.0f ohm, Cf %.2f pF within the gatebias preset" \
        [expr {$rfin * 1e12}] [expr {[dict get $match in_block] * 1e12}] \
        [expr {[dict get $match in_series_l] * 1e9}] [dict get $design resistance] [expr {[dict get $design capacitance] * 1e12}]]
    return $rfin
}

# PB density that the op-amp was sized for
proc ::bocsize::driver::check_bias {tt sizes} {
    set density [expr {[dict get $tt ipb] / [dict get $sizes mp0_w]}]
    set wanted $::bocsize::gatebias::bias_density
    if {abs($density / $wanted - 1.0) > 0.02 || abs([dict get $sizes mp0_l] - $::bocsize::gatebias::bias_length) > 1e-9} {
        ::bocsize::fail [format "PB's diode runs at %.2f uA/um and L %.2f um, but the gatebias preset biases the op-amp from %.2f uA/um at L %.2f um" \
            [expr {$density * 1e6}] [dict get $sizes mp0_l] [expr {$wanted * 1e6}] $::bocsize::gatebias::bias_length]
    }
}

# largest M1 current over corners
proc ::bocsize::driver::highest_current {predicted} {
    if {[dict size $predicted] == 0} {::bocsize::fail "no corner predictions to take M1's current from"}
    set highest 0.0
    dict for {corner values} $predicted {set highest [expr {max($highest, [dict get $values im1])}]}
    return $highest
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

# name a missed margin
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
    set capacitance [::bocsize::passives::mim_value [dict get $sizes cf_w]]
    set rload [load_line $budget]
    set tt [::bocsize::rf::interpolate_y [dict get $corners tt band] $::bocsize::rf::center]
    set best ""
    ::bocsize::say "driver: load line [format %.1f $rload] ohm; feedback search (worst corner figures)"
    foreach target $feedback_choices {
        set length [::bocsize::passives::rppd_length $fit $feedback_width $target]
        set resistance [::bocsize::passives::rppd_value $fit $feedback_width $length]
        set match [::bocsize::match::synthesise [::bocsize::rf::with_feedback $tt $::bocsize::rf::center $resistance $capacitance] $rload]
        if {[dict exists $match error]} {
            ::bocsize::say [format "  Rf %6.0f ohm: no match (%s)" $resistance [dict get $match error]]
            continue
        }
        set each {}
        dict for {corner result} $corners {
            lassign [::bocsize::passives::corner_factors $corner] capfactor resfactor
            lappend each [::bocsize::match::figures $result $match $resistance $capacitance $capfactor $resfactor]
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

# print predictions and budget
proc ::bocsize::driver::report {budget predicted corners design idd} {
    set generator $::bocsize::writer::generator
    set lines [list "# Generated by $generator: predicted figures, tables for DC and admittance runs for RF" \
        "corner im1_ma gm_ms vx_v vcg_v total_ma gain_min_db gin_min_ms k_min delta_max mu_min"]
    ::bocsize::say "\ndriver: predictions (tables for DC, admittance runs and lumped match for RF)"
    ::bocsize::say [format "  %-10s %7s %7s %7s %7s %8s %8s %8s %7s %7s %7s %7s" corner "M1 mA" "gm mS" "Vx V" "VCG V" "total mA" "gain dB" "gin mS" "K min" "|D| max" "mu min" "op Vx V"]
    dict for {corner values} $predicted {
        lassign [::bocsize::passives::corner_factors $corner] capfactor resfactor
        set rf [::bocsize::match::figures [dict get $corners $corner] [dict get $design match] [dict get $design resistance] \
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
    set tt [dict get $predicted tt]
    ::bocsize::say "\ndriver: supply budget at tt"
    foreach {label value} [list \
        "M1 (main stack)" [dict get $tt im1] \
        "replica stack" [dict get $tt ireplica] \
        "VCG generator" [dict get $tt igen] \
        "IREF and its mirror" [expr {[dict get $budget iref] + [dict get $tt ipb]}] \
        "replica follower" [dict get $budget follower] \
        "op-amp" [dict get $tt opamp] \
        "reserve (15 %)" [dict get $budget reserve]] {
        ::bocsize::say [format "  %-22s %6.2f mA" $label [expr {$value * 1e3}]]
    }
    set total [dict get $tt total]
    ::bocsize::say [format "  %-22s %6.2f mA of %.2f mA" "total without reserve" [expr {$total * 1e3}] [expr {$idd * 1e3}]]
    ::bocsize::say [format "  %-22s %6.2f mA (trim span -10 %% to +7.5 %% on the replica mirror)" "at the top trim code" \
        [expr {($total + 0.075 * ([dict get $tt im1] + [dict get $tt ireplica])) * 1e3}]]
    return "[join $lines \n]\n"
}
