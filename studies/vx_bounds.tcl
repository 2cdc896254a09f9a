# Vx bounds of the driver cascode

lappend auto_path [file normalize lib]
package require bocsize

# kit and simulator
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {set ::env(PDK_ROOT) /opt/pdk}
set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
::bocsize::simulator_ready
set started [clock seconds]

# set the study
set base [file normalize [file join build study vx_bounds]]
set cells [file normalize cells]
set fixture [file normalize [file join benches fixture.sp]]
set frequency 1.95e9
set period [expr {1.0 / $frequency}]
set step 1e-12
set settle_periods 39
set window_periods 60
set long_settle_periods 600
set small_level -30.0
set levels {-12.0 -10.0 -8.0 -6.0 -4.0 -2.0 0.0}
set extra_levels 3
set scales {1.0 0.9 0.8 0.7 0.6 0.5}
set workers 6
set rating 1.65
set op1db_spec 8.0
set row_step 0.05
set extracted {tt 0.991 slow_hot 1.066 fast_cold 0.915}
set halved_vx 0.447
set corners [::bocsize::corner_names]
set m1 @n.xdut.x1.xm1.nsg13_lv_nmos

proc say {message} {::bocsize::say $message}

# read the sized views
set cascode [::bocsize::writer::params_read [file join $cells bocamp_cascode.params.tcl]]
set driver [::bocsize::writer::params_read [file join $cells bocamp_driver.params.tcl]]
set sizes [dict merge $cascode $driver]
if {![regexp {XLF\s+\S+\s+\S+\s+bocamp_inductor\s+l=(\S+)} [::bocsize::read_file [file join $cells bocamp_match.spice]] -> feed]} {
    ::bocsize::fail "no XLF line in cells/bocamp_match.spice to take the output feed inductor from"
}

# driver with XMP2 scaled
proc driver_netlist {scale} {
    global driver
    set values $driver
    dict set values mp2_w [expr {[dict get $values mp2_w] * $scale}]
    ::bocsize::writer::cell_spice $::bocsize::writer::generator bocamp_driver $values
}

# rebuilt against committed
if {[driver_netlist 1.0] ne [::bocsize::read_file [file join $cells bocamp_driver.spice]]} {
    ::bocsize::fail "the driver netlist rebuilt from cells/bocamp_driver.params.tcl differs from cells/bocamp_driver.spice"
}

# deck header
proc header {title corner scale} {
    global cells fixture
    set text "* $title\n[::bocsize::decks::corner_header $corner]"
    foreach file {bocamp_cascode.spice bocamp_opamp.spice bocamp_match.spice} {
        append text ".include [file join $cells $file]\n"
    }
    append text "[driver_netlist $scale].include $fixture\n\n"
    append text "VDD vdd 0 {vdd}\nIREF vdd iref 100u\n"
    append text "xdut rfin rfout vbo voa iref vdd 0 bocamp_driver\n"
    append text "xfix p1 p2 rfin rfout vbo voa vdd 0 bocamp_fixture\n"
    append text ".nodeset v(vbo)=0.75 v(voa)=0.75\n"
}

# operating point and S21
proc dc_deck {corner scale} {
    global m1
    set text [header "bocamp_driver Vx and gain, XMP2 width x$scale" $corner $scale]
    append text "V1 p1 0 dc 0 ac 1 portnum 1 z0 50\nV2 p2 0 dc 0 ac 0 portnum 2 z0 50\n\n.control\nop\n"
    append text "let vx = v(xdut.x1.x)\nlet vcg = v(xdut.vcg)\nlet vrfin = v(rfin)\n"
    append text "let vdsat = $m1\[vdss\]\nlet im1_ma = $m1\[ids\] * 1000\n"
    append text "print vx vcg vrfin vdsat im1_ma\n"
    append text "sp lin 3 1.9e9 2.0e9\nlet s21_db = db(S_2_1)\nmeas sp gain_db FIND s21_db AT=1.95e9\n.endc\n.end\n"
}

# drive port 1 with a sine from 50 ohm
# The amplitude is worked out here and written as a number, since ngspice 45
# evaluates a unary minus inside a ternary wrongly; the deck echoes it into the log.
proc amplitude {level} {
    expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $level / 10.0))}
}

proc tran_deck {corner scale level settle} {
    global m1 frequency period step window_periods
    set source [format %.6g [amplitude $level]]
    set start [format %.6g [expr {$settle * $period - 20 * $step}]]
    set stop [format %.6g [expr {($settle + $window_periods) * $period}]]
    set probes "v(p2) v(xdut.x1.x) v(rfin) v(xdut.vcg) $m1\[vdss\] $m1\[ids\]"
    set text [header "bocamp_driver drive at [format %.2f $level] dBm, XMP2 width x$scale" $corner $scale]
    append text "VS source 0 dc 0 sin(0 $source $frequency)\nRS source p1 50\nRP2 p2 0 50\n\n.control\n"
    append text "echo \"VS amplitude $source V, [format %.3f $level] dBm available\"\n"
    append text "save $probes\ntran $step $stop $start $step\n"
    append text "set wr_singlescale\noption numdgt=8\nwrdata wave.txt $probes\n.endc\n.end\n"
}

# printed figures
proc figures {path} {
    set result {}
    foreach line [split [::bocsize::read_file $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# window figures
# The fundamental at port 2 is one DFT bin over the last whole periods, by the
# trapezoid rule, since the time steps are not all equal.
proc analyse {path} {
    global frequency period window_periods
    set rows {}
    foreach line [split [::bocsize::read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 7 && [string is double -strict [lindex $words 0]]} {lappend rows $words}
    }
    if {[llength $rows] < 1000} {::bocsize::fail "$path holds [llength $rows] time points"}
    set stop [lindex $rows end 0]
    set begin [expr {$stop - $window_periods * $period}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set early [expr {$begin + 10 * $period}]
    set late [expr {$stop - 10 * $period}]

    # integrate the fundamental
    set real 0.0
    set imaginary 0.0
    set previous ""
    foreach row $rows {
        lassign $row time output
        if {$previous ne "" && $time > $begin} {
            lassign $previous before value
            if {$before < $begin} {
                set value [expr {$value + ($output - $value) * ($begin - $before) / ($time - $before)}]
                set before $begin
            }
            set width [expr {0.5 * ($time - $before)}]
            set real [expr {$real + $width * ($value * cos($omega * $before) + $output * cos($omega * $time))}]
            set imaginary [expr {$imaginary + $width * ($value * sin($omega * $before) + $output * sin($omega * $time))}]
        }
        set previous [list $time $output]
    }
    set swing [expr {2.0 * hypot($real, $imaginary) / ($stop - $begin)}]

    # window extremes
    set low 1e9
    set margin 1e9
    set high -1e9
    set gate_drain -1e9
    set gate -1e9
    set current 0.0
    set early_high -1e9
    set late_high -1e9
    set early_vcg 0.0
    set late_vcg 0.0
    set before $begin
    foreach row $rows {
        lassign $row time output x rfin vcg vdsat ids
        if {$time < $begin} continue
        if {$x < $low} {
            set low $x
            set low_vdsat $vdsat
            set low_current $ids
        }
        set margin [expr {min($margin, $x - $vdsat)}]
        set high [expr {max($high, $x)}]
        set gate_drain [expr {max($gate_drain, abs($x - $rfin))}]
        set gate [expr {max($gate, $rfin)}]
        set current [expr {max($current, $ids)}]
        if {$time < $early} {
            set early_high [expr {max($early_high, $x)}]
            set early_vcg [expr {$early_vcg + $vcg * ($time - $before)}]
        }
        if {$time > $late} {
            set late_high [expr {max($late_high, $x)}]
            set late_vcg [expr {$late_vcg + $vcg * ($time - max($before, $late))}]
        }
        set before $time
    }

    # average VCG over the first and last ten periods, since it carries the RF ripple
    set early_vcg [expr {$early_vcg / ($early - $begin)}]
    set late_vcg [expr {$late_vcg / ($stop - $late)}]
    dict create swing $swing pout [expr {10.0 * log10($swing * $swing / 100.0 / 1e-3)}] \
        x_min $low vdsat $low_vdsat current_at_min $low_current margin $margin x_max $high \
        gate_drain_max $gate_drain gate_max $gate current_max $current \
        vcg_last $late_vcg vcg_drift [expr {$late_vcg - $early_vcg}] peak_drift [expr {$late_high - $early_high}]
}

# 1 dB compression level
proc crossing {points small} {
    set previous ""
    foreach {level gain} $points {
        set compression [expr {$small - $gain}]
        if {$compression >= 1.0 && $previous ne ""} {
            lassign $previous before was
            return [expr {$before + (1.0 - $was) * ($level - $before) / ($compression - $was)}]
        }
        set previous [list $level $compression]
    }
    return ""
}

# crossing of a target
proc interpolate {pairs target} {
    set previous ""
    foreach pair $pairs {
        lassign $pair x y
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {($y0 - $target) * ($y - $target) <= 0 && $y != $y0} {
                return [expr {$x0 + ($target - $y0) * ($x - $x0) / ($y - $y0)}]
            }
        }
        set previous $pair
    }
    return ""
}

proc folder {corner scale what} {
    global base
    file join $base $corner x[format %.2f $scale] $what
}

proc label {corner scale level} {
    format "%s XMP2 x%.2f at %+.2f dBm" $corner $scale $level
}

proc show {value format {empty -}} {
    if {$value eq ""} {return $empty}
    format $format $value
}

say "vx_bounds: schematic of cells/, output feed inductor $feed H, runs in $base"
file mkdir $base

# floor terms from tables
say "\nvx_bounds: floor terms from the tables (M1 at twice its bias current)"
set budget [::bocsize::driver::budget 25e-3]
set fit [::bocsize::driver::fit_resistors [file join $base rppd]]
set table {}
foreach corner $corners {
    set spec [::bocsize::corner $corner]
    set predicted [::bocsize::driver::predict_dc sg13_lv_nmos sg13_hv_nmos $corner $sizes $budget $fit [dict create out_feed_l $feed]]
    set lv [::bocsize::lut::table sg13_lv_nmos [dict get $spec mos] [dict get $spec temp]]
    set peak [dict get $predicted vx_peak]
    set density [expr {2.0 * [dict get $predicted im1] / [dict get $sizes m1_w]}]
    set vgs [::bocsize::lut::vgs_for_density $lv [dict get $sizes m1_l] $density $peak 0.0]
    set vth [::bocsize::lut::at $lv [dict get $sizes m1_l] $vgs $peak 0.0 vth]
    set fall [expr {[dict get $predicted vx] - $peak}]
    dict set table $corner [dict create vx [dict get $predicted vx] vcg [dict get $predicted vcg] im1 [dict get $predicted im1] \
        peak $peak fall $fall vgs $vgs vth $vth vdsat [expr {$vgs - $vth}] floor [expr {$vgs - $vth + $fall}]]
    say [format "  %-9s Vx %.3f V, VCG %.3f V, M1 %.2f mA; at %.2f mA: X %.3f V (fall %.3f V), Vgs %.3f V, Vth %.3f V, Vdsat %.3f V, floor %.3f V" \
        $corner [dict get $predicted vx] [dict get $predicted vcg] [expr {[dict get $predicted im1] * 1e3}] \
        [expr {2e3 * [dict get $predicted im1]}] $peak $fall $vgs $vth [expr {$vgs - $vth}] [expr {$vgs - $vth + $fall}]]
}

# level sweep and Vx points
say "\nvx_bounds: level sweep at XMP2 x1.00 ([format %.0f [expr {$settle_periods * $period * 1e9}]] ns settling, [format %.1f [expr {$window_periods * $period * 1e9}]] ns window, $step s step), operating point and S21 at each XMP2 width"
set jobs {}
foreach corner $corners {
    foreach level [linsert $levels 0 $small_level] {
        lappend jobs [list [label $corner 1.0 $level] [folder $corner 1.0 [format level%+.2f $level]] tran \
            [tran_deck $corner 1.0 $level $settle_periods]]
    }
    foreach scale $scales {
        lappend jobs [list "$corner XMP2 x[format %.2f $scale] operating point" [folder $corner $scale dc] dc [dc_deck $corner $scale]]
    }
}
::bocsize::run_decks $jobs $workers

# read the sweep
set results {}
foreach corner $corners {
    foreach scale $scales {
        dict set results $corner dc $scale [figures [file join [folder $corner $scale dc] dc.log]]
    }
    set small [analyse [file join [folder $corner 1.0 [format level%+.2f $small_level]] wave.txt]]
    set gain0 [expr {[dict get $small pout] - $small_level}]
    dict set results $corner gain0 $gain0
    set points {}
    foreach level $levels {
        set result [analyse [file join [folder $corner 1.0 [format level%+.2f $level]] wave.txt]]
        lappend points $level [expr {[dict get $result pout] - $level}]
    }

    # levels until compressed
    set count 0
    while {[crossing $points $gain0] eq "" && $count < $extra_levels} {
        incr count
        set level [expr {[lindex $levels end] + 2.0 * $count}]
        say "  $corner: gain not yet 1 dB down, adding [format %+.2f $level] dBm"
        ::bocsize::run_decks [list [list [label $corner 1.0 $level] [folder $corner 1.0 [format level%+.2f $level]] tran \
            [tran_deck $corner 1.0 $level $settle_periods]]] $workers
        set result [analyse [file join [folder $corner 1.0 [format level%+.2f $level]] wave.txt]]
        lappend points $level [expr {[dict get $result pout] - $level}]
    }
    set input [crossing $points $gain0]
    if {$input eq ""} {::bocsize::fail "$corner: the gain never falls 1 dB up to [lindex $points end-1] dBm"}
    dict set results $corner points $points
    dict set results $corner input $input
    dict set results $corner op1db [expr {$input + $gain0 - 1.0}]
    say [format "  %-9s small-signal gain %.2f dB (S21 %.2f dB); gain at %s" $corner $gain0 \
        [dict get $results $corner dc 1.0 gain_db] \
        [join [lmap {level gain} $points {format "%+.0f dBm %.2f dB" $level $gain}] {, }]]
    say [format "  %-9s 1 dB compression at %+.2f dBm in, output P1dB %+.2f dBm" $corner $input [dict get $results $corner op1db]]
}


# run at the P1dB drive and at the drive the specification needs
# The runs at x1.00 that set the ceiling settle for about 300 ns, because VCG
# sits on 10 pF behind about 5.5 kohm and creeps up by tens of mV under drive
# for that long.
say "\nvx_bounds: long runs at each corner's P1dB drive ([format %.0f [expr {$long_settle_periods * $period * 1e9}]] ns settling), then every XMP2 width at the P1dB drive and at the drive of a +[format %.0f $op1db_spec] dBm P1dB"
set jobs {}
foreach corner $corners {
    set input [dict get $results $corner input]
    lappend jobs [list "[label $corner 1.0 $input], long" [folder $corner 1.0 p1db_long] tran \
        [tran_deck $corner 1.0 $input $long_settle_periods]]
}
foreach corner $corners {
    set input [dict get $results $corner input]
    foreach scale $scales {
        set level [expr {$op1db_spec + 1.0 - [dict get $results $corner dc $scale gain_db]}]
        dict set results $corner spec_level $scale $level
        lappend jobs [list [label $corner $scale $input] [folder $corner $scale p1db] tran \
            [tran_deck $corner $scale $input $settle_periods]]
        lappend jobs [list [label $corner $scale $level] [folder $corner $scale spec] tran \
            [tran_deck $corner $scale $level $settle_periods]]
    }
}
::bocsize::run_decks $jobs $workers

# read the Vx sweep
foreach corner $corners {
    set input [dict get $results $corner input]
    set long [analyse [file join [folder $corner 1.0 p1db_long] wave.txt]]
    dict set long gain [expr {[dict get $long pout] - $input}]
    dict set results $corner long $long
    set bias [dict get $results $corner dc 1.0 im1_ma]
    say [format "\n  %s: Vx sweep (short runs), P1dB drive %+.2f dBm; compression against S21 at each width" $corner $input]
    say [format "  %6s %6s %6s %6s | %6s %6s %6s %6s %6s %6s %6s | %7s %6s %6s %6s %6s" \
        XMP2 "Vx" "VCG" "S21" "gain" "compr" "min x" "vdsat" "margin" "Ipk/I" "exc" "level" "compr" "min x" "vdsat" "margin"]
    set sweep {}
    foreach scale $scales {
        set dc [dict get $results $corner dc $scale]
        set drive [analyse [file join [folder $corner $scale p1db] wave.txt]]
        set spec [analyse [file join [folder $corner $scale spec] wave.txt]]
        set level [dict get $results $corner spec_level $scale]
        set gain [expr {[dict get $drive pout] - $input}]
        set compression [expr {[dict get $dc gain_db] - $gain}]
        set spec_compression [expr {[dict get $dc gain_db] - ([dict get $spec pout] - $level)}]
        lappend sweep [dict create scale $scale vx [dict get $dc vx] gain $gain compression $compression \
            margin [dict get $drive margin] spec_compression $spec_compression spec_margin [dict get $spec margin] \
            x_max [dict get $drive x_max]]
        say [format "  %6.2f %6.3f %6.3f %6.2f | %6.2f %6.2f %6.3f %6.3f %+6.3f %6.2f %6.3f | %+7.2f %6.2f %6.3f %6.3f %+6.3f" \
            $scale [dict get $dc vx] [dict get $dc vcg] [dict get $dc gain_db] \
            $gain $compression [dict get $drive x_min] [dict get $drive vdsat] [dict get $drive margin] \
            [expr {1e3 * [dict get $drive current_max] / $bias}] [expr {[dict get $drive x_max] - [dict get $dc vx]}] \
            $level $spec_compression [dict get $spec x_min] [dict get $spec vdsat] [dict get $spec margin]]
    }
    dict set results $corner sweep $sweep

    # Vx at each limit
    set nominal [dict get [lindex $sweep 0] gain]
    foreach {key field target} [list spec_saturation spec_margin 0.0 spec_p1db spec_compression 1.0 \
            drive_saturation margin 0.0 drive_gain gain [expr {$nominal - 1.0}]] {
        dict set results $corner $key [interpolate [lmap point $sweep {list [dict get $point vx] [dict get $point $field]}] $target]
    }
    set range [format "outside the %.3f to %.3f V swept" [dict get [lindex $sweep end] vx] [dict get [lindex $sweep 0] vx]]
    say [format "  %s: at the +%.0f dBm P1dB drive M1 reaches vdsat at Vx %s and compresses 1 dB at Vx %s; at the P1dB drive M1 reaches vdsat at Vx %s and the gain is 1 dB down at Vx %s" \
        $corner $op1db_spec [show [dict get $results $corner spec_saturation] "%.3f V" $range] \
        [show [dict get $results $corner spec_p1db] "%.3f V" $range] \
        [show [dict get $results $corner drive_saturation] "%.3f V" $range] \
        [show [dict get $results $corner drive_gain] "%.3f V" $range]]
}

# floor and ceiling
set floor 0.0
set ceiling 1e9
foreach corner $corners {
    set terms [dict get $table $corner]
    if {[dict get $terms floor] > $floor} {
        set floor [dict get $terms floor]
        set floor_corner $corner
    }
    set vx [dict get $results $corner dc 1.0 vx]
    set long [dict get $results $corner long]
    foreach {quantity peak} [list Vds [dict get $long x_max] |Vdg| [dict get $long gate_drain_max]] {
        set excursion [expr {$peak - $vx}]
        dict set results $corner excursion $quantity $excursion
        if {$rating - $excursion < $ceiling} {
            set ceiling [expr {$rating - $excursion}]
            set ceiling_corner $corner
            set ceiling_quantity $quantity
        }
    }
}
set floor_row [expr {$row_step * ceil($floor / $row_step - 1e-9)}]
set ceiling_row [expr {$row_step * floor($ceiling / $row_step + 1e-9)}]

# print the table
say "\nvx_bounds: summary (schematic; table floor terms at twice M1's bias current; simulated figures from the long run at each corner's P1dB drive)"
set columns {corner "Vx dc" "Vdsat2I" "X fall" "floor" "min x" "vdsat" "margin" "Ipk/I" "Pin1dB" "OP1dB" "max x" "Vds exc" "max Vdg" "Vdg exc" "max Vgs" "compr" "VCG up"}
say [format "  %-9s [string repeat { %7s} [expr {[llength $columns] - 1}]]" {*}$columns]
foreach corner $corners {
    set terms [dict get $table $corner]
    set long [dict get $results $corner long]
    set vx [dict get $results $corner dc 1.0 vx]
    say [format "  %-9s %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %+7.3f %7.2f %+7.2f %+7.2f %7.3f %7.3f %7.3f %7.3f %7.3f %7.2f %7.3f" \
        $corner $vx [dict get $terms vdsat] [dict get $terms fall] [dict get $terms floor] \
        [dict get $long x_min] [dict get $long vdsat] [dict get $long margin] \
        [expr {1e3 * [dict get $long current_max] / [dict get $results $corner dc 1.0 im1_ma]}] \
        [dict get $results $corner input] [dict get $results $corner op1db] \
        [dict get $long x_max] [dict get $results $corner excursion Vds] \
        [dict get $long gate_drain_max] [dict get $results $corner excursion |Vdg|] [dict get $long gate_max] \
        [expr {[dict get $results $corner gain0] - [dict get $long gain]}] \
        [expr {[dict get $long vcg_last] - [dict get $results $corner dc 1.0 vcg]}]]
}
say "  (volts, dBm and dB; Vdsat2I = Vgs - Vth of M1 at twice its bias current, floor = Vdsat2I + X fall;"
say "   min x and vdsat at the instant of the least v(x), margin = least v(x) - vdsat, Ipk/I = peak over bias current of M1;"
say "   excursions are the peaks of v(x) and |v(x) - v(rfin)| above the DC Vx; compr = compression at the drive after the long settling;"
say "   VCG up = VCG at the end of the long run above its DC value)"
foreach corner $corners {
    set long [dict get $results $corner long]
    say [format "  %-9s long run: VCG moved %+.1f mV and the peak of v(x) %+.1f mV over the window" $corner \
        [expr {1e3 * [dict get $long vcg_drift]}] [expr {1e3 * [dict get $long peak_drift]}]]
}

# print the bounds
say [format "\nvx_bounds: floor %.3f V (%s: Vdsat %.3f V of M1 at %.2f mA plus a fall of X of %.3f V)" $floor $floor_corner \
    [dict get $table $floor_corner vdsat] [expr {2e3 * [dict get $table $floor_corner im1]}] [dict get $table $floor_corner fall]]
say [format "vx_bounds: ceiling %.3f V (%s: %s excursion %.3f V above the DC Vx at the P1dB drive, against %.2f V)" $ceiling $ceiling_corner \
    $ceiling_quantity [dict get $results $ceiling_corner excursion $ceiling_quantity] $rating]
say [format "vx_bounds: rows min %.2f V, max %.2f V" $floor_row $ceiling_row]
foreach corner $corners {
    set vx [dict get $results $corner dc 1.0 vx]
    set after [dict get $extracted $corner]
    say [format "  %-9s schematic Vx %.3f V: %+.3f V above the floor row, %+.3f V below the ceiling row; extracted Vx %.3f V: %+.3f V, %+.3f V" \
        $corner $vx [expr {$vx - $floor_row}] [expr {$ceiling_row - $vx}] $after [expr {$after - $floor_row}] [expr {$ceiling_row - $after}]]
}
foreach corner $corners {
    set vx [dict get $results $corner dc 0.5 vx]
    say [format "vx_bounds: XMP2 at half width at %s: Vx %.3f V, %.3f V under the floor row, S21 %.2f dB" \
        $corner $vx [expr {$floor_row - $vx}] [dict get $results $corner dc 0.5 gain_db]]
}
say [format "vx_bounds: the %.3f V reported for half width at tt is %.3f V under the floor row" $halved_vx [expr {$floor_row - $halved_vx}]]
say "vx_bounds: done in [expr {[clock seconds] - $started}] s"
