# Device tables

namespace eval ::bocsize::lut {
    # devices with their corner library
    variable devices {
        sg13_lv_nmos {library cornerMOSlv.lib type n}
        sg13_lv_pmos {library cornerMOSlv.lib type p}
        sg13_hv_nmos {library cornerMOShv.lib type n}
        sg13_hv_pmos {library cornerMOShv.lib type p}
    }

    # model sections of the corner libraries
    variable sections {mos_tt mos_ss mos_ff mos_sf mos_fs}

    # sweep grids, first last step in volts
    variable grids {
        lv {vgs {0 1.2 0.025} vds {0 1.5 0.05} vsb {0 1.2 0.2}}
        hv {vgs {0 3.3 0.05}  vds {0 3.3 0.1}  vsb {0 1.6 0.2}}
    }

    # channel lengths in um; the thick-oxide nmos has none below 0.6 um
    # (SG13G2 Process Specification, section 2.4)
    variable lengths {
        sg13_lv_nmos {0.13 0.18 0.26 0.5 1.0}
        sg13_lv_pmos {0.13 0.18 0.26 0.5 1.0}
        sg13_hv_nmos {0.6 0.8 1.0 2.0}
        sg13_hv_pmos {0.5 0.6 1.0 2.0}
    }

    # simulated device, one finger
    variable width 10
    variable frequency 100e6

    # operating point values and table columns
    variable probes {ids gm gds gmb vth cgg cgsol cgdol cgd}
    variable fields {id gm gds gmb vth cgg cgd cdd}
    variable columns {l vgs vds vsb id gm gds gmb vth cgg cgd cdd}

    # tables go to build/lut of the folder a command runs in, unless set
    variable folder {}

    # loaded tables
    variable loaded {}
    variable values
    variable simulator {}

    # options of lut build
    variable spec {
        dev     {kind word required 1 placeholder DEVICE about "device to tabulate"}
        corners {kind words about "model sections, each SECTION or SECTION@TEMP"}
    }
}

proc ::bocsize::lut::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        ::bocsize::fail "unknown device '$name' (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}

proc ::bocsize::lut::folder {} {
    variable folder
    if {$folder ne ""} {return $folder}
    return [file join [pwd] build lut]
}

proc ::bocsize::lut::grid {device axis} {
    variable grids
    return [dict get $grids [string range $device 5 6] $axis]
}

proc ::bocsize::lut::points {range} {
    lassign $range first last step
    return [expr {int(round(($last - $first) / $step)) + 1}]
}

proc ::bocsize::lut::voltage {range index} {
    lassign $range first last step
    return [expr {double(round(($first + $index * $step) * 1e6)) / 1e6}]
}

proc ::bocsize::lut::axis {range} {
    set result {}
    for {set index 0} {$index < [points $range]} {incr index} {
        lappend result [voltage $range $index]
    }
    return $result
}

proc ::bocsize::lut::sign {device} {
    return [expr {[dict get [device $device] type] eq "n" ? 1 : -1}]
}

# spell a temperature for file names: 27, -40, 12p5
proc ::bocsize::lut::spell {temp} {
    if {$temp == round($temp)} {
        return [format %d [expr {int(round($temp))}]]
    }
    return [string map {. p} [format %g $temp]]
}

proc ::bocsize::lut::path {device section temp} {
    return [file join [folder] $device ${section}_[spell $temp].tsv]
}

proc ::bocsize::lut::check_device {device {what device}} {
    variable lengths
    if {![dict exists $lengths $device]} {
        ::bocsize::fail "$what: unknown device '$device' (known: [join [dict keys $lengths] {, }])"
    }
    device $device
    return $device
}

proc ::bocsize::lut::check_section {section {what section}} {
    variable sections
    if {$section ni $sections} {
        ::bocsize::fail "$what: unknown model section '$section' (known: [join $sections {, }])"
    }
    return $section
}

# read one corner entry: mos_ss or mos_ss@-40
proc ::bocsize::lut::corner {entry {what corner}} {
    set parts [split $entry @]
    if {[llength $parts] > 2} {
        ::bocsize::fail "$what: '$entry' should read SECTION or SECTION@TEMP"
    }
    lassign $parts section temp
    check_section $section $what
    if {[llength $parts] == 2} {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $temp]} {
            ::bocsize::fail "$what: temperature of '$entry': '$temp' is not a number of degrees C (a temperature takes no suffix)"
        }
        set temp [::bocsize::number $temp "$what: temperature of '$entry'"]
        ::bocsize::check_temperature $temp "$what: '$entry'"
        return [list $section $temp]
    }

    # take the temperature of the specification corner that uses the section
    dict for {name setting} [::bocsize::corners] {
        if {[dict get $setting mos] eq $section} {
            return [list $section [expr {double([dict get $setting temp])}]]
        }
    }
    ::bocsize::fail "$what: no specification corner uses '$section'; give a temperature, as in $section@27"
}

# default corner entries
proc ::bocsize::lut::default_corners {} {
    set result {}
    dict for {name setting} [::bocsize::corners] {
        lappend result [dict get $setting mos]@[dict get $setting temp]
    }
    return $result
}

# check the corner jobs
proc ::bocsize::lut::jobs {entries {what -corners}} {
    set jobs {}
    set seen {}
    foreach entry $entries {
        set job [corner $entry $what]
        set key [lindex $job 0]_[spell [lindex $job 1]]
        if {$key in $seen} {::bocsize::fail "$what: '$entry' names the table $key a second time"}
        lappend seen $key
        lappend jobs $job
    }
    return $jobs
}

proc ::bocsize::lut::ngspice_version {} {
    variable simulator
    if {$simulator ne ""} {return $simulator}
    if {[auto_execok ngspice] eq ""} {::bocsize::fail "ngspice is not on PATH"}
    catch {exec ngspice -v 2>@1} text
    if {![regexp {ngspice-([0-9][0-9A-Za-z.+_-]*)} $text -> simulator]} {
        ::bocsize::fail "cannot read the ngspice version from 'ngspice -v': [lindex [split $text \n] 0]"
    }
    return $simulator
}

proc ::bocsize::lut::instance {device index} {
    return "@n.xl$index.n$device"
}

# sweep deck: all lengths, nested Vgs and Vds sweep, Vsb stepped by alter
proc ::bocsize::lut::deck {device section temp} {
    variable lengths
    variable width
    variable probes
    set library [dict get [device $device] library]
    lassign [grid $device vgs] vgs_first vgs_last vgs_step
    lassign [grid $device vds] vds_first vds_last vds_step
    set temp [format %g $temp]
    set lines [list "* $device $section at $temp C" ".lib $library $section" ".temp $temp" ""]

    # turn the pmos sources round so that every swept value is a magnitude
    if {[sign $device] > 0} {
        lappend lines "vg g 0 dc 0" "vd d 0 dc 0" "vb 0 b dc 0"
    } else {
        lappend lines "vg 0 g dc 0" "vd 0 d dc 0" "vb b 0 dc 0"
    }

    # place one instance per length
    set index 0
    foreach length [dict get $lengths $device] {
        incr index
        lappend lines "xl$index d g 0 b $device w=${width}u l=${length}u ng=1"
    }

    # save the bias and the operating point of every instance
    set saved {v(g) v(d) v(b)}
    set index 0
    foreach length [dict get $lengths $device] {
        incr index
        foreach probe $probes {lappend saved "[instance $device $index]\[$probe\]"}
    }
    lappend lines "" .control "save [join $saved]" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=8" "let index = 0"

    # sweep once per Vsb step, one file per length
    lappend lines "foreach vsb [axis [grid $device vsb]]" \
        "  alter vb dc = \$vsb" \
        "  dc vg $vgs_first $vgs_last $vgs_step vd $vds_first $vds_last $vds_step"
    set index 0
    foreach length [dict get $lengths $device] {
        incr index
        set vectors {v(g) v(d) v(b)}
        foreach probe $probes {lappend vectors "[instance $device $index]\[$probe\]"}
        lappend lines "  wrdata sweep_l${index}_b{\$&index}.dat [join $vectors]"
    }
    lappend lines "  echo \"vsb \$vsb done\"" "  let index = index + 1" end .endc .end ""
    return [join $lines \n]
}

# Take Cdd from Im(Y22) of an AC run instead of the model's cdd. The model
# reports a drain and source split of the channel charge that differs from
# the one it stamps, which leaves cdd + cgdol + cjd up to 6 % short of the AC
# value once the channel is inverted.
proc ::bocsize::lut::cdd_deck {device section temp} {
    variable lengths
    variable width
    variable frequency
    set library [dict get [device $device] library]
    set sign [sign $device]
    set temp [format %g $temp]
    set lines [list "* $device $section drain capacitance at $temp C" \
        ".lib $library $section" ".temp $temp" ""]

    # bias one instance per length and Vgs, each drain through its own ammeter
    lappend lines [expr {$sign > 0 ? "vb 0 b dc 0" : "vb b 0 dc 0"}] "vd drain 0 dc 0 ac 1"
    set gates [axis [grid $device vgs]]
    set index 0
    foreach vgs $gates {
        lappend lines "vg$index g$index 0 dc [format %g [expr {$sign * $vgs}]]"
        incr index
    }
    set currents {}
    set length_index 0
    foreach length [dict get $lengths $device] {
        incr length_index
        for {set index 0} {$index < [llength $gates]} {incr index} {
            set name ${length_index}_$index
            lappend lines "vm$name drain d$name dc 0" \
                "xc$name d$name g$index 0 b $device w=${width}u l=${length}u ng=1"
            lappend currents i(vm$name)
        }
    }

    # step Vsb and Vds, one AC point each, one file per Vsb step
    set first "@n.xc1_0.n$device"
    set vectors [list "$first\[vds\]" "$first\[vsb\]" {*}$currents]
    set drains [lmap vds [axis [grid $device vds]] {format %g [expr {$sign * $vds}]}]
    lappend lines "" .control "save [join $vectors]" \
        "set wr_singlescale" "set appendwrite" "option numdgt=8" "let index = 0" \
        "foreach vsb [axis [grid $device vsb]]" \
        "  alter vb dc = \$vsb" \
        "  foreach vds $drains" \
        "    alter vd dc = \$vds" \
        "    ac lin 1 $frequency $frequency" \
        "    wrdata cdd_b{\$&index}.dat [join $vectors]" \
        "    destroy all" \
        "  end" \
        "  let index = index + 1" \
        end .endc .end ""
    return [join $lines \n]
}

# read Cdd per um of one Vsb step: a list per length, Vgs fastest
proc ::bocsize::lut::read_cdd {path device vsb} {
    variable lengths
    variable width
    variable frequency
    if {![file exists $path]} {
        ::bocsize::fail "ngspice wrote no $path"
    }
    set count [llength [dict get $lengths $device]]
    set gates [points [grid $device vgs]]
    set drains [axis [grid $device vds]]
    set columns [expr {5 + 2 * $count * $gates}]
    set omega [expr {2 * acos(-1) * $frequency}]

    set lines [split [string trim [::bocsize::read_file $path]] \n]
    if {[llength $lines] != [llength $drains]} {
        ::bocsize::fail "$path: expected [llength $drains] rows, got [llength $lines]"
    }
    set result [lrepeat $count {}]
    set number 0
    foreach line $lines vds $drains {
        incr number
        if {[catch {llength $line} size] || $size != $columns || [catch {::tcl::mathop::+ {*}$line}]} {
            ::bocsize::fail "$path line $number: expected $columns numbers"
        }

        # check frequency and bias, then take the imaginary parts
        lassign $line scale bias_vds vds_imaginary bias_vsb
        if {abs($scale - $frequency) > 1e-3 * $frequency || abs(abs($bias_vds) - $vds) > 1e-6
                || abs(abs($bias_vsb) - $vsb) > 1e-6} {
            ::bocsize::fail "$path line $number: point $scale Hz, Vds $bias_vds, Vsb $bias_vsb is not $frequency Hz, Vds $vds, Vsb $vsb"
        }
        set position 6
        for {set length 0} {$length < $count} {incr length} {
            set column [lindex $result $length]
            for {set index 0} {$index < $gates} {incr index} {
                lappend column [expr {[lindex $line $position] / $omega / $width}]
                incr position 2
            }
            lset result $length $column
        }
    }
    return $result
}

# read one sweep file into table rows, Vgs fastest
proc ::bocsize::lut::read_sweep {path device index length vsb capacitance} {
    variable probes
    variable width
    if {![file exists $path]} {
        ::bocsize::fail "ngspice wrote no $path"
    }
    set sign [sign $device]
    set vgs_axis [axis [grid $device vgs]]
    set vds_axis [axis [grid $device vds]]
    set count [expr {[llength $vgs_axis] * [llength $vds_axis]}]
    set expected [list v-sweep v(g) v(d) v(b)]
    foreach probe $probes {lappend expected "[instance $device $index]\[$probe\]"}
    set columns [llength $expected]

    set lines [split [string trim [::bocsize::read_file $path]] \n]
    if {[string tolower [regexp -all -inline {\S+} [lindex $lines 0]]] ne [string tolower $expected]} {
        ::bocsize::fail "$path: unexpected column header '[lindex $lines 0]'"
    }
    if {[llength $lines] - 1 != $count} {
        ::bocsize::fail "$path: expected $count points, got [expr {[llength $lines] - 1}]"
    }

    set rows {}
    set number 1
    set point 0
    foreach vds $vds_axis {
        foreach vgs $vgs_axis {
            set line [lindex $lines $number]
            incr number
            if {[catch {llength $line} size] || $size != $columns || [catch {::tcl::mathop::+ {*}$line}]} {
                ::bocsize::fail "$path line $number: expected $columns numbers, got '$line'"
            }
            lassign $line scale gate drain body ids gm gds gmb vth cgg cgsol cgdol cgd

            # check the bias against the grid
            if {abs($sign * $gate - $vgs) > 1e-6 || abs($sign * $drain - $vds) > 1e-6
                    || abs($sign * $body + $vsb) > 1e-6} {
                ::bocsize::fail "$path line $number: bias $gate/$drain/$body V is off the grid point Vgs $vgs, Vds $vds, Vsb $vsb"
            }
            lappend rows [format "%s\t%s\t%s\t%s\t%.7g\t%.7g\t%.7g\t%.7g\t%.7g\t%.7g\t%.7g\t%.7g" \
                $length $vgs $vds $vsb [expr {$ids / $width}] [expr {$gm / $width}] \
                [expr {$gds / $width}] [expr {$gmb / $width}] $vth \
                [expr {($cgg + $cgsol + $cgdol) / $width}] \
                [expr {($cgd + $cgdol) / $width}] \
                [lindex $capacitance $point]]
            incr point
        }
    }
    return $rows
}

# run one corner and write its table
# The old table stays until the new one is complete, and each run has a folder
# of its own, so a stopped build leaves the old table in place.
proc ::bocsize::lut::build {device section temp} {
    variable lengths
    variable width
    variable frequency
    variable columns
    set started [clock milliseconds]
    set temp [format %g $temp]
    set table [path $device $section $temp]
    set kit_version [::bocsize::kit_version]
    set version [ngspice_version]
    set run [::bocsize::run_folder [file join [folder] $device] run_${section}_[spell $temp]]

    # run the sweep and the drain capacitance decks
    ::bocsize::say "lut: $device $section at $temp C: [llength [dict get $lengths $device]] lengths, running ngspice in $run"
    ::bocsize::ngspice $run lut [deck $device $section $temp]
    ::bocsize::say [format "lut: %s %s at %s C: sweep done after %.1f s, drain capacitance next" \
        $device $section $temp [expr {([clock milliseconds] - $started) / 1000.0}]]
    ::bocsize::ngspice $run cdd [cdd_deck $device $section $temp]

    # write the header
    set header [list "# bocsize device table" \
        "# kit $::bocsize::kit $kit_version" \
        "# ngspice $version" \
        "# device $device" \
        "# section $section" \
        "# temperature $temp" \
        "# width $width um, ng 1; currents, conductances and capacitances are per um of width"]
    foreach axis {vgs vds vsb} {
        lappend header "# grid $axis [join [grid $device $axis] { }]"
    }
    if {[sign $device] < 0} {
        lappend header "# pmos: vgs, vds and vsb hold the magnitudes of Vsg, Vsd and Vbs"
    }
    lappend header "# cgg = cgg + cgsol + cgdol, cgd = cgd + cgdol, cdd = Im(Y22)/omega of an AC run at [format %g $frequency] Hz" \
        [join $columns \t]

    # gather rows per length and Vsb step
    set body {}
    set drains {}
    set index 0
    foreach length [dict get $lengths $device] {
        incr index
        set step 0
        foreach vsb [axis [grid $device vsb]] {
            if {$index == 1} {
                lappend drains [read_cdd [file join $run cdd_b$step.dat] $device $vsb]
            }
            set capacitance [lindex $drains $step [expr {$index - 1}]]
            lappend body {*}[read_sweep [file join $run sweep_l${index}_b$step.dat] \
                $device $index $length $vsb $capacitance]
            incr step
        }
    }

    # replace table, drop run
    ::bocsize::write_file $table "[join $header \n]\n[join $body \n]\n"
    file delete -force $run
    ::bocsize::say [format "lut: %s %s at %s C: %d rows in %s, built in %.1f s" \
        $device $section $temp [llength $body] $table [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $table
}

proc ::bocsize::command_lut {args} {
    set spec $::bocsize::lut::spec
    set usage "bocsize lut build -dev DEVICE ?-corners LIST?\n       bocsize lut paths -dev DEVICE ?-corners LIST?"
    set range $::bocsize::temperature_range
    set notes "'build' runs ngspice and writes one table per corner to build/lut/DEVICE of
the current folder, and replaces a table only once its new version is complete.
'paths' prints the paths of those tables and runs nothing.

Sections are [join $::bocsize::lut::sections {, }]. A bare section is taken
at the temperature of the specification corner that uses it. TEMP is in C,
from [lindex $range 0] to [lindex $range 1] C, as in mos_ss@-40."
    dict set spec corners default [::bocsize::lut::default_corners]
    dict set spec dev values [dict keys $::bocsize::lut::lengths]
    set sub [lindex $args 0]
    if {$sub in $::bocsize::help_words} {
        return -code error -errorcode {BOCSIZE HELP} [::bocsize::help lut $spec $usage $notes]
    }
    if {$sub ni {build paths}} {
        if {$sub eq ""} {
            ::bocsize::fail "expected the subcommand 'build' or 'paths', as in: lut build -dev sg13_lv_nmos"
        }
        ::bocsize::fail "unknown subcommand '$sub' (known: build, paths)"
    }
    set options [::bocsize::options lut $spec [lrange $args 1 end] $usage $notes]

    # check inputs first
    set device [::bocsize::lut::check_device [dict get $options dev] -dev]
    set jobs [::bocsize::lut::jobs [dict get $options corners]]
    if {$sub eq "paths"} {
        foreach job $jobs {
            puts [::bocsize::lut::relative [::bocsize::lut::path $device {*}$job]]
        }
        return
    }
    ::bocsize::check_folder [file join [::bocsize::lut::folder] $device] "table folder"
    ::bocsize::kit_root
    ::bocsize::simulator_ready
    ::bocsize::lut::ngspice_version

    set started [clock milliseconds]
    foreach job $jobs {
        ::bocsize::lut::build $device {*}$job
    }
    ::bocsize::say [format "lut: %s: corners built: %d, in %.1f s" $device [llength $jobs] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# path as make names it
proc ::bocsize::lut::relative {path} {
    set here [file split [pwd]]
    set parts [file split $path]
    if {[lrange $parts 0 [llength $here]-1] eq $here} {
        return [file join {*}[lrange $parts [llength $here] end]]
    }
    return $path
}

# table reader

proc ::bocsize::lut::table {device section temp} {
    variable loaded
    check_device $device
    check_section $section
    set temp [::bocsize::number $temp "table temperature"]
    set handle $device/${section}_[spell $temp]
    set table [path $device $section $temp]
    if {[dict exists $loaded $handle] && [dict get $loaded $handle path] eq $table} {
        return $handle
    }

    # build a missing table
    if {![file exists $table]} {
        try {
            build $device $section $temp
        } trap {BOCSIZE USER} {message} {
            ::bocsize::fail "table $table is missing and cannot be built: $message"
        }
    }
    read_table $handle $table $device $section $temp
    return $handle
}

# Keep each length and Vsb step as a list of row strings; a row turns into a
# list on first use. Checks run on the whole text, since a Tcl loop over
# every field of 80 000 rows takes seconds.
proc ::bocsize::lut::read_table {handle table device section temp} {
    variable loaded
    variable values
    variable columns

    # read the header lines
    set grid {}
    set info {}
    set content [::bocsize::read_file $table]
    set offset 0
    set number 0
    while {[string index $content $offset] eq "#"} {
        set next [string first \n $content $offset]
        if {$next < 0} break
        set line [string range $content $offset $next-1]
        set offset [expr {$next + 1}]
        incr number
        if {[string match "# grid *" $line]} {
            dict set grid {*}[grid_line $table $number $line]
        } elseif {[regexp {^# (device|section|temperature|kit|ngspice) (.*)$} $line -> key value]} {
            dict set info $key $value
        }
    }
    set next [string first \n $content $offset]
    if {$next < 0 || [string range $content $offset $next-1] ne [join $columns \t]} {
        ::bocsize::fail "$table: column header is not '[join $columns { }]'"
    }
    foreach axis {vgs vds vsb} {
        if {![dict exists $grid $axis]} {::bocsize::fail "$table: no grid line for $axis"}
    }
    foreach {key wanted} [list device $device section $section] {
        if {![dict exists $info $key] || [dict get $info $key] ne $wanted} {
            ::bocsize::fail "$table: header names a different $key than $wanted"
        }
    }
    if {![dict exists $info temperature] || abs([dict get $info temperature] - $temp) > 1e-9} {
        ::bocsize::fail "$table: header names a different temperature than $temp"
    }

    # check that rows fill whole lengths with 12 numbers each
    set body [string trimright [string range $content $next+1 end] \n]
    set rows [split $body \n]
    set vsb_axis [axis [dict get $grid vsb]]
    set gate_points [points [dict get $grid vgs]]
    set block [expr {$gate_points * [points [dict get $grid vds]]}]
    set per_length [expr {$block * [llength $vsb_axis]}]
    if {[llength $rows] == 0 || [llength $rows] % $per_length} {
        ::bocsize::fail "$table: [llength $rows] rows do not fill whole lengths of $per_length rows"
    }
    if {[string length $body] - [string length [string map {\t {}} $body]] != 11 * [llength $rows]} {
        ::bocsize::fail "$table: a row does not hold 12 columns"
    }
    if {[regexp -indices {[^-+0-9.eE\t\n]|\t\t|\t\n|\n\t|^\t} $body where]} {
        set line [llength [split [string range $body 0 [lindex $where 0]] \n]]
        ::bocsize::fail "$table: row $line holds an empty field or something other than a number"
    }

    # check the grid columns of every row against the expected order
    set pattern {}
    foreach vds [axis [dict get $grid vds]] {
        foreach vgs [axis [dict get $grid vgs]] {
            append pattern "@L\t$vgs\t$vds\t@B\t\n"
        }
    }
    set found {}
    set expected {}
    for {set first 0} {$first < [llength $rows]} {incr first $per_length} {
        set length [lindex [split [lindex $rows $first] \t] 0]
        lappend found $length
        foreach vsb $vsb_axis {
            append expected [string map [list @L $length @B $vsb] $pattern]
        }
    }
    set number 0
    foreach row $rows prefix [split $expected \n] {
        incr number
        if {![string equal -length [string length $prefix] $prefix $row]} {
            ::bocsize::fail "$table: row $number begins '[join [lrange [split $row \t] 0 3] {, }]', expected '[join [split [string trimright $prefix \t] \t] {, }]'"
        }
    }

    # store the blocks
    set first 0
    for {set length_index 0} {$length_index < [llength $found]} {incr length_index} {
        for {set step 0} {$step < [llength $vsb_axis]} {incr step} {
            set values($handle,$length_index,$step) [lrange $rows $first [expr {$first + $block - 1}]]
            incr first $block
        }
    }
    dict set loaded $handle [dict create path $table lengths $found grid $grid info $info \
        gate_points $gate_points]
    return $handle
}

# table grid line
# The reader divides by the step and counts points from it, so every field is checked here.
proc ::bocsize::lut::grid_line {table number line} {
    set where "$table line $number"
    if {![regexp {^# grid (vgs|vds|vsb) (\S+) (\S+) (\S+)$} $line -> axis first last step]} {
        ::bocsize::fail "$where: '$line' does not read '# grid vgs|vds|vsb FIRST LAST STEP'"
    }
    foreach value [list $first $last $step] {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e3} {
            ::bocsize::fail "$where: '$line' holds '$value', which is not a voltage"
        }
    }
    if {$step <= 0 || $last <= $first} {
        ::bocsize::fail "$where: '$line' needs LAST above FIRST and a positive STEP"
    }
    set count [expr {($last - $first) / $step}]
    if {abs($count - round($count)) > 1e-6 || $count > 1e4} {
        ::bocsize::fail "$where: '$line' does not step from FIRST to LAST in a whole number of steps"
    }
    list $axis [list $first $last $step]
}

proc ::bocsize::lut::entry {handle} {
    variable loaded
    if {![dict exists $loaded $handle]} {
        ::bocsize::fail "no table is loaded as '$handle'"
    }
    return [dict get $loaded $handle]
}

proc ::bocsize::lut::lengths {handle} {
    return [dict get [entry $handle] lengths]
}

proc ::bocsize::lut::header {handle} {
    return [dict get [entry $handle] info]
}

proc ::bocsize::lut::length_index {handle l} {
    set index 0
    foreach length [lengths $handle] {
        if {abs($length - $l) < 1e-6} {return $index}
        incr index
    }
    ::bocsize::fail "$handle: length $l um is not in the table (tabulated: [join [lengths $handle] {, }])"
}

# cell index and weight along one axis
proc ::bocsize::lut::locate {handle axis value} {
    lassign [dict get [entry $handle] grid $axis] first last step
    set count [points [list $first $last $step]]
    set position [expr {($value - $first) / $step}]
    if {$position < -1e-9 || $position > $count - 1 + 1e-9} {
        ::bocsize::fail "$handle: $axis $value V is outside the table ($first to $last V)"
    }
    set index [expr {min($count - 2, max(0, int(floor($position))))}]
    return [list $index [expr {min(1.0, max(0.0, $position - $index))}]]
}

proc ::bocsize::lut::at {handle l vgs vds vsb field} {
    variable columns
    variable values
    set column [lsearch -exact $columns $field]
    if {$column < 4} {
        ::bocsize::fail "unknown table field '$field' (known: [join [lrange $columns 4 end] {, }])"
    }
    set length_index [length_index $handle $l]
    lassign [locate $handle vgs $vgs] gate_index gate_weight
    lassign [locate $handle vds $vds] drain_index drain_weight
    lassign [locate $handle vsb $vsb] body_index body_weight
    set gate_points [dict get [entry $handle] gate_points]

    # interpolate along Vgs within each of the four Vds and Vsb corners
    set result 0.0
    foreach step [list $body_index [expr {$body_index + 1}]] \
            body_part [list [expr {1.0 - $body_weight}] $body_weight] {
        if {$body_part == 0.0} continue
        set rows $values($handle,$length_index,$step)
        foreach row [list $drain_index [expr {$drain_index + 1}]] \
                drain_part [list [expr {1.0 - $drain_weight}] $drain_weight] {
            if {$drain_part == 0.0} continue
            set base [expr {$row * $gate_points + $gate_index}]
            set low [lindex $rows $base $column]
            set high [lindex $rows $base+1 $column]
            if {[catch {expr {$result + $body_part * $drain_part * ($low + $gate_weight * ($high - $low))}} result]} {
                ::bocsize::fail "$handle: $field near l $l, vgs $vgs, vds $vds, vsb $vsb is not a number ('$low', '$high')"
            }
        }
    }
    return $result
}

# a quantity at every Vgs of the grid
proc ::bocsize::lut::samples {handle l vds vsb quantity} {
    set range [dict get [entry $handle] grid vgs]
    set result {}
    for {set index 0} {$index < [points $range]} {incr index} {
        lappend result [{*}$quantity $handle $l [voltage $range $index] $vds $vsb]
    }
    return $result
}

proc ::bocsize::lut::gmid {handle l vgs vds vsb} {
    set id [at $handle $l $vgs $vds $vsb id]
    if {$id <= 0} {return 0.0}
    return [expr {[at $handle $l $vgs $vds $vsb gm] / $id}]
}

proc ::bocsize::lut::density {handle l vgs vds vsb} {
    return [at $handle $l $vgs $vds $vsb id]
}

# bisect between two Vgs that bracket the target
proc ::bocsize::lut::bisect {handle l vds vsb target quantity low high} {
    set below [expr {[{*}$quantity $handle $l $low $vds $vsb] < $target}]
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {([{*}$quantity $handle $l $middle $vds $vsb] < $target) == $below} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc ::bocsize::lut::vgs_for_gmid {handle l gmid vds vsb} {
    set gmid [::bocsize::number $gmid "vgs_for_gmid gm/ID"]
    set range [dict get [entry $handle] grid vgs]
    set values [samples $handle $l $vds $vsb ::bocsize::lut::gmid]

    # search the falling branch above the weak-inversion peak
    set peak 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $peak]} {set peak $index}
        incr index
    }
    set top [lindex $values $peak]
    set bottom [lindex $values end]
    if {$gmid > $top || $gmid < $bottom} {
        ::bocsize::fail [format "%s: gm/ID %.4g 1/V is outside the table at L %s um, Vds %s V, Vsb %s V (%.4g to %.4g 1/V for Vgs %s to %s V)" \
            $handle $gmid $l $vds $vsb $bottom $top [voltage $range $peak] [lindex $range 1]]
    }
    for {set index $peak} {$index < [llength $values] - 1} {incr index} {
        if {[lindex $values $index+1] <= $gmid} {
            return [bisect $handle $l $vds $vsb $gmid ::bocsize::lut::gmid \
                [voltage $range $index] [voltage $range [expr {$index + 1}]]]
        }
    }
    return [voltage $range $peak]
}

proc ::bocsize::lut::vgs_for_density {handle l density vds vsb} {
    set density [::bocsize::number $density "vgs_for_density ID/W"]
    set range [dict get [entry $handle] grid vgs]
    set values [samples $handle $l $vds $vsb ::bocsize::lut::density]
    set bottom [lindex $values 0]
    set top [lindex $values end]
    if {$density < $bottom || $density > $top} {
        ::bocsize::fail [format "%s: ID/W %.4g A/um is outside the table at L %s um, Vds %s V, Vsb %s V (%.4g to %.4g A/um)" \
            $handle $density $l $vds $vsb $bottom $top]
    }
    for {set index 0} {$index < [llength $values] - 1} {incr index} {
        if {[lindex $values $index+1] >= $density} {
            return [bisect $handle $l $vds $vsb $density ::bocsize::lut::density \
                [voltage $range $index] [voltage $range [expr {$index + 1}]]]
        }
    }
    return [lindex $range 1]
}
