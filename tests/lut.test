# Device tables
source [file join [file dirname [info script]] common.tcl]

set work [scratch lut]
set ::bocsize::lut::folder [file join $work build lut]

# operating point of one 10 um device, in table units
proc direct {name device section temp l vgs vds vsb} {
    set info [::bocsize::lut::device $device]
    set sign [expr {[dict get $info type] eq "n" ? 1 : -1}]
    set probe "@n.xm1.n$device"
    set deck [join [list "* $device operating point" \
        ".lib [dict get $info library] $section" \
        ".options temp=$temp" \
        "vg g 0 dc [expr {$sign * $vgs}]" \
        "vd d 0 dc [expr {$sign * $vds}]" \
        "vb b 0 dc [expr {-$sign * $vsb}]" \
        "xm1 d g 0 b $device w=10u l=${l}u ng=1" \
        .control op \
        "print $probe\[ids\] $probe\[gm\] $probe\[gds\] $probe\[gmb\] $probe\[vth\]" \
        .endc .end ""] \n]
    set log [::bocsize::ngspice [file join $::work direct $name] op $deck]
    if {![regexp "TEMP = ([format %g $temp])\\.0+ " $log]} {
        error "$name: the log shows no analysis at $temp C"
    }
    set result {}
    foreach {field scale} {ids 0.1 gm 0.1 gds 0.1 gmb 0.1 vth 1} {
        if {![regexp "\\\[$field\\\] = (\\S+)" $log -> value]} {
            error "$name: no $field in the ngspice log"
        }
        dict set result $field [expr {$value * $scale}]
    }
    return $result
}

# Cgg, Cgd and Cdd per um from the Y parameters of an AC run at 100 MHz
proc measured_caps {name device l vgs vds} {
    set info [::bocsize::lut::device $device]
    set sign [expr {[dict get $info type] eq "n" ? 1 : -1}]
    set omega "(2*pi*100e6)"
    set deck [join [list "* $device Y parameters" \
        ".lib [dict get $info library] mos_tt" \
        "vg g 0 dc [expr {$sign * $vgs}] ac 1" \
        "vd d 0 dc [expr {$sign * $vds}] ac 0" \
        "xm1 d g 0 0 $device w=10u l=${l}u ng=1" \
        .control \
        "ac lin 1 100meg 100meg" \
        "let y11c = imag(-i(vg))/$omega" \
        "print y11c" \
        "alter vg ac = 0" "alter vd ac = 1" \
        "ac lin 1 100meg 100meg" \
        "let y12c = -imag(-i(vg))/$omega" \
        "let y22c = imag(-i(vd))/$omega" \
        "print y12c y22c" \
        .endc .end ""] \n]
    set log [::bocsize::ngspice [file join $::work direct $name] ac $deck]
    set result {}
    foreach {field vector} {cgg y11c cgd y12c cdd y22c} {
        if {![regexp "\\m$vector = (\[-+0-9.eE\]+)" $log -> value]} {
            error "$name: no $vector in the ngspice log"
        }
        dict set result $field [expr {$value / 10.0}]
    }
    return $result
}

proc deviation {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

proc report {text} {
    puts "    $text"
    flush stdout
}

# *.tsv and *.part files anywhere below a folder
proc leftovers {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[leftovers $path]
        } elseif {[string match *.tsv [file tail $path]] || [string match *.part* [file tail $path]]} {
            lappend found $path
        }
    }
    return $found
}

test lut-corner-entries {corner entries take the specification temperature unless given} -body {
    list [::bocsize::lut::corner mos_tt] [::bocsize::lut::corner mos_ss] [::bocsize::lut::corner mos_ff] \
        [::bocsize::lut::corner mos_ss@-40] [file tail [::bocsize::lut::path sg13_lv_nmos mos_ff -40.0]] \
        [file tail [::bocsize::lut::path sg13_lv_nmos mos_tt 12.5]]
} -result {{mos_tt 27.0} {mos_ss 85.0} {mos_ff -40.0} {mos_ss -40.0} mos_ff_-40.tsv mos_tt_12p5.tsv}

test lut-corner-no-temperature {a section that no specification corner uses needs a temperature} -body {
    ::bocsize::lut::corner mos_sf "lut build -corners"
} -returnCodes error -result {lut build -corners: no specification corner uses 'mos_sf'; give a temperature, as in mos_sf@27}

# build the tables the checks read
test lut-build-tables {lut build writes one table per section and temperature} -body {
    set result {}
    foreach {device corners} {
        sg13_lv_nmos {mos_tt mos_ss mos_ss@27}
        sg13_hv_nmos {mos_tt}
        sg13_hv_pmos {mos_tt}
    } {
        lassign [bocsize_cli $work lut build -dev $device -corners $corners] status output
        foreach line [split $output \n] {
            if {$status || [string match "*built in*" $line]} {report $line}
        }
        lappend result $status
    }
    lappend result {*}[lsort [lmap path [leftovers $work] {
        file join [file tail [file dirname $path]] [file tail $path]
    }]]
} -result {0 0 0 sg13_hv_nmos/mos_tt_27.tsv sg13_hv_pmos/mos_tt_27.tsv sg13_lv_nmos/mos_ss_27.tsv sg13_lv_nmos/mos_ss_85.tsv sg13_lv_nmos/mos_tt_27.tsv}

test lut-build-header {the table names the kit, ngspice, device, corner and width} -body {
    set lines [split [::bocsize::read_file [file join $work build lut sg13_lv_nmos mos_ss_85.tsv]] \n]
    if {![regexp {ngspice-([0-9][0-9A-Za-z.+_-]*)} [exec ngspice -v] -> version]} {
        error "no version in the output of ngspice -v"
    }
    set wanted [list "# kit ihp-sg13g2 [::bocsize::kit_version]" "# ngspice $version" \
        "# device sg13_lv_nmos" "# section mos_ss" "# temperature 85"]
    list [expr {[lrange $lines 1 5] eq $wanted}] [string match "# width 10 um, ng 1*" [lindex $lines 6]] \
        [expr {[lsearch -exact $lines [join {l vgs vds vsb id gm gds gmb vth cgg cgd cdd} \t]] > 0}]
} -result {1 1 1}

test lut-read-cached {a table is read once per process} -body {
    set reads 0
    trace add execution ::bocsize::lut::read_table enter {apply {args {incr ::reads}}}
    set begin [clock milliseconds]
    set first [::bocsize::lut::table sg13_hv_nmos mos_tt 27]
    report "sg13_hv_nmos mos_tt read in [expr {[clock milliseconds] - $begin}] ms"
    set second [::bocsize::lut::table sg13_hv_nmos mos_tt 27.0]
    trace remove execution ::bocsize::lut::read_table enter {apply {args {incr ::reads}}}
    list $first $second $reads [::bocsize::lut::lengths $first]
} -result {sg13_hv_nmos/mos_tt_27 sg13_hv_nmos/mos_tt_27 1 {0.6 0.8 1.0 2.0}}

# R1: body effect at Vsb = 1 V against a direct operating point
foreach {name vgs vds vsb} {
    grid     1.2   1.5  1.0
    offgrid  1.225 1.55 1.0
    offbody  1.225 1.55 0.9
} {
    test lut-vsb-$name "sg13_hv_nmos L 0.6 at Vgs $vgs, Vds $vds, Vsb $vsb: id and gm within 2 %" -body {
        set table [::bocsize::lut::table sg13_hv_nmos mos_tt 27]
        set reference [direct vsb_$name sg13_hv_nmos mos_tt 27 0.6 $vgs $vds $vsb]
        set result {}
        foreach {field column} {ids id gm gm} {
            set value [::bocsize::lut::at $table 0.6 $vgs $vds $vsb $column]
            set error [deviation $value [dict get $reference $field]]
            report [format "%s: table %.5g, direct %.5g, %.2f %%" $column $value [dict get $reference $field] [expr {100 * $error}]]
            lappend result [expr {$error < 0.02}]
        }
        return $result
    } -result {1 1}
}

test lut-vsb-reaches-table {the Vsb steps change the current by more than the tolerance} -body {
    set table [::bocsize::lut::table sg13_hv_nmos mos_tt 27]
    set zero [::bocsize::lut::at $table 0.6 1.2 1.5 0.0 id]
    set one [::bocsize::lut::at $table 0.6 1.2 1.5 1.0 id]
    report [format "id at Vsb 0: %.5g A/um, at Vsb 1 V: %.5g A/um" $zero $one]
    expr {[deviation $one $zero] > 0.1}
} -result 1

# R18: slow_hot is built at 85 C
test lut-temperature-slow-hot {mos_ss at 85 C: gm of sg13_lv_nmos L 0.13 within 2 % of a direct operating point} -body {
    set hot [::bocsize::lut::table sg13_lv_nmos mos_ss 85]
    set reference [direct temperature_85 sg13_lv_nmos mos_ss 85 0.13 0.8 1.0 0.0]
    set value [::bocsize::lut::at $hot 0.13 0.8 1.0 0.0 gm]
    set error [deviation $value [dict get $reference gm]]
    report [format "gm at Vgs 0.8 V: table %.5g, direct %.5g, %.2f %%" $value [dict get $reference gm] [expr {100 * $error}]]
    expr {$error < 0.02}
} -result 1

test lut-temperature-differs {mos_ss at 85 C differs from mos_ss at 27 C by more than 2 %} -body {
    set hot [::bocsize::lut::table sg13_lv_nmos mos_ss 85]
    set room [::bocsize::lut::table sg13_lv_nmos mos_ss 27]
    set result {}

    # compare at one Vgs
    set gm_hot [::bocsize::lut::at $hot 0.13 0.8 1.0 0.0 gm]
    set gm_room [::bocsize::lut::at $room 0.13 0.8 1.0 0.0 gm]
    report [format "gm at Vgs 0.8 V: %.5g S/um at 85 C, %.5g S/um at 27 C" $gm_hot $gm_room]
    lappend result [expr {[deviation $gm_hot $gm_room] > 0.02}]

    # compare at the current density of M1, 18 mA in 200 um
    set density [expr {18e-3 / 200}]
    set gm_hot [::bocsize::lut::at $hot 0.13 [::bocsize::lut::vgs_for_density $hot 0.13 $density 1.0 0.0] 1.0 0.0 gm]
    set gm_room [::bocsize::lut::at $room 0.13 [::bocsize::lut::vgs_for_density $room 0.13 $density 1.0 0.0] 1.0 0.0 gm]
    report [format "gm at 90 uA/um: %.5g S/um at 85 C, %.5g S/um at 27 C" $gm_hot $gm_room]
    lappend result [expr {[deviation $gm_hot $gm_room] > 0.02}]
} -result {1 1}

test lut-pmos-magnitudes {sg13_hv_pmos stores positive id and gm that match a direct operating point} -body {
    set table [::bocsize::lut::table sg13_hv_pmos mos_tt 27]
    set reference [direct pmos sg13_hv_pmos mos_tt 27 1.0 1.5 2.0 0.4]
    set result {}
    foreach {field column} {ids id gm gm} {
        set value [::bocsize::lut::at $table 1.0 1.5 2.0 0.4 $column]
        set error [deviation $value [expr {abs([dict get $reference $field])}]]
        report [format "%s: table %.5g, direct %.5g, %.2f %%" $column $value [dict get $reference $field] [expr {100 * $error}]]
        lappend result [expr {$value > 0 && $error < 0.02}]
    }
    return $result
} -result {1 1}

# R9: capacitances against the Y parameters of an AC run
foreach {device l vgs vds} {
    sg13_lv_nmos 0.13 0.6 1.0
    sg13_hv_nmos 0.6  1.2 1.5
    sg13_hv_pmos 0.5  1.5 2.0
} {
    test lut-capacitance-$device "$device L $l at Vgs $vgs, Vds $vds: Cgg, Cgd, Cdd within 5 % of the AC run" -body {
        set table [::bocsize::lut::table $device mos_tt 27]
        set measured [measured_caps caps_$device $device $l $vgs $vds]
        set result {}
        foreach field {cgg cgd cdd} {
            set value [::bocsize::lut::at $table $l $vgs $vds 0.0 $field]
            set error [deviation $value [dict get $measured $field]]
            report [format "%s: table %.4g F/um, AC %.4g F/um, %.2f %%" $field $value [dict get $measured $field] [expr {100 * $error}]]
            lappend result [expr {$error < 0.05}]
        }
        return $result
    } -result {1 1 1}
}

# gm/ID and current density solvers
test lut-gmid-direct {the Vgs for gm/ID 10 gives that gm/ID in a direct operating point} -body {
    set table [::bocsize::lut::table sg13_lv_nmos mos_tt 27]
    set vgs [::bocsize::lut::vgs_for_gmid $table 0.13 10 1.0 0.0]
    set reference [direct gmid sg13_lv_nmos mos_tt 27 0.13 $vgs 1.0 0.0]
    set gmid [expr {[dict get $reference gm] / [dict get $reference ids]}]
    report [format "Vgs %.4f V, direct gm/ID %.3f 1/V" $vgs $gmid]
    list [expr {abs([::bocsize::lut::gmid $table 0.13 $vgs 1.0 0.0] - 10) < 1e-6}] [expr {[deviation $gmid 10] < 0.02}]
} -result {1 1}

foreach {name edge factor outcome} {
    top-inside     top    0.995 solved
    top-outside    top    1.005 refused
    bottom-inside  bottom 1.005 solved
    bottom-outside bottom 0.995 refused
} {
    test lut-gmid-$name "gm/ID of $factor times the $edge of the table range is $outcome" -body {
        set table [::bocsize::lut::table sg13_lv_nmos mos_tt 27]
        set samples [::bocsize::lut::samples $table 0.13 1.0 0.0 ::bocsize::lut::gmid]
        set limit [expr {$edge eq "top" ? [tcl::mathfunc::max {*}$samples] : [lindex $samples end]}]
        set target [expr {$factor * $limit}]
        if {[catch {::bocsize::lut::vgs_for_gmid $table 0.13 $target 1.0 0.0} vgs]} {
            report [format "gm/ID %.4g: %s" $target $vgs]
            expr {[string match "*outside the table*" $vgs] ? "refused" : "wrong error: $vgs"}
        } else {
            set reached [::bocsize::lut::gmid $table 0.13 $vgs 1.0 0.0]
            report [format "gm/ID %.4g at Vgs %.4f V" $target $vgs]
            expr {abs($reached - $target) < 1e-6 * $target ? "solved" : "missed: $reached"}
        }
    } -result $outcome
}

test lut-gmid-impossible {an impossible gm/ID is refused} -body {
    ::bocsize::lut::vgs_for_gmid [::bocsize::lut::table sg13_lv_nmos mos_tt 27] 0.13 100 1.0 0.0
} -returnCodes error -match glob -result {*gm/ID 100 1/V is outside the table at L 0.13 um*}

test lut-density-roundtrip {the Vgs for a current density gives back that density} -body {
    set table [::bocsize::lut::table sg13_hv_pmos mos_tt 27]
    set density [::bocsize::lut::at $table 1.0 1.3 2.0 0.0 id]
    set vgs [::bocsize::lut::vgs_for_density $table 1.0 $density 2.0 0.0]
    report [format "ID/W %.4g A/um at Vsg %.6f V" $density $vgs]
    expr {abs($vgs - 1.3) < 1e-6}
} -result 1

test lut-density-outside {a current density above the table is refused} -body {
    ::bocsize::lut::vgs_for_density [::bocsize::lut::table sg13_hv_pmos mos_tt 27] 1.0 1.0 2.0 0.0
} -returnCodes error -match glob -result {*ID/W 1 A/um is outside the table*}

# reader errors
test lut-read-outside-grid {interpolation outside the grid is refused} -body {
    ::bocsize::lut::at [::bocsize::lut::table sg13_hv_nmos mos_tt 27] 0.6 3.5 1.5 0.0 id
} -returnCodes error -result {sg13_hv_nmos/mos_tt_27: vgs 3.5 V is outside the table (0 to 3.3 V)}

test lut-read-unknown-length {a length that is not tabulated is refused} -body {
    ::bocsize::lut::at [::bocsize::lut::table sg13_hv_nmos mos_tt 27] 0.7 1.2 1.5 0.0 id
} -returnCodes error -result {sg13_hv_nmos/mos_tt_27: length 0.7 um is not in the table (tabulated: 0.6, 0.8, 1.0, 2.0)}

test lut-read-missing-no-kit {a missing table without PDK_ROOT is refused} -body {
    set empty [scratch lut_missing]
    set folder $::bocsize::lut::folder
    set saved $::env(PDK_ROOT)
    try {
        set ::bocsize::lut::folder [file join $empty build lut]
        unset ::env(PDK_ROOT)
        list [catch {::bocsize::lut::table sg13_lv_nmos mos_ff -40} message] $message [leftovers $empty]
    } finally {
        set ::env(PDK_ROOT) $saved
        set ::bocsize::lut::folder $folder
    }
} -match glob -result {1 {table */build/lut/sg13_lv_nmos/mos_ff_-40.tsv is missing and cannot be built: PDK_ROOT is not set*} {}}

test lut-read-missing-builds {the reader builds a missing table itself} -body {
    set empty [scratch lut_reader]
    set folder $::bocsize::lut::folder
    try {
        set ::bocsize::lut::folder [file join $empty build lut]
        set table [::bocsize::lut::table sg13_lv_nmos mos_ff -40]
        list $table [file tail [lindex [leftovers $empty] 0]] [expr {[::bocsize::lut::at $table 0.13 0.6 1.0 0.0 id] > 0}]
    } finally {
        set ::bocsize::lut::folder $folder
    }
} -result {sg13_lv_nmos/mos_ff_-40 mos_ff_-40.tsv 1}

test lut-read-damaged {a damaged row is refused with its number} -body {
    set damaged [scratch lut_damaged]
    set folder $::bocsize::lut::folder
    set text [::bocsize::read_file [file join $work build lut sg13_lv_nmos mos_tt_27.tsv]]
    set text [string map {"0.13\t0.05\t0.0\t0.0\t" "0.13\t0.05\t0.0\t0.0\tnan"} $text]
    ::bocsize::write_file [file join $damaged build lut sg13_lv_nmos mos_tt_27.tsv] $text
    try {
        set ::bocsize::lut::folder [file join $damaged build lut]
        ::bocsize::lut::table sg13_lv_nmos mos_tt 27
    } finally {
        set ::bocsize::lut::folder $folder
    }
} -returnCodes error -match glob -result {*mos_tt_27.tsv: row 3 holds an empty field or something other than a number}

test lut-build-failed-run {a failed ngspice run leaves the old table and no part file} -body {
    set broken [scratch lut_broken]
    set folder $::bocsize::lut::folder
    ::bocsize::write_file [file join $broken build lut sg13_lv_nmos mos_tt_27.tsv] "old table\n"
    rename ::bocsize::lut::deck ::bocsize::lut::deck_kept
    proc ::bocsize::lut::deck {args} {
        string map {".control" "xbad d g 0 b nokit_nmos w=1u l=1u\n.control"} [::bocsize::lut::deck_kept {*}$args]
    }
    try {
        set ::bocsize::lut::folder [file join $broken build lut]
        set status [catch {::bocsize::lut::build sg13_lv_nmos mos_tt 27} message]
        report $message
        list $status $message [lmap path [leftovers $broken] {file tail $path}] \
            [::bocsize::read_file [file join $broken build lut sg13_lv_nmos mos_tt_27.tsv]]
    } finally {
        rename ::bocsize::lut::deck {}
        rename ::bocsize::lut::deck_kept ::bocsize::lut::deck
        set ::bocsize::lut::folder $folder
    }
} -match glob -result "1 {ngspice run * failed: *} mos_tt_27.tsv {old table
}"

cleanupTests
