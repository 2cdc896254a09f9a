# Device voltage check

namespace eval ::voltages {
    # limits and their sections
    # figure         kind  limit  unit  section
    variable limits {
        lv_max_v       max   1.65   V     2.1
        hv_gate_max_v  max   3.3    V     2.4
        hv_vds_max_v   max   5.3    V     2.4
        hvn_l_min_um   min   0.6    um    2.4
        hvp_l_min_um   min   0.5    um    2.5
    }

    variable models {sg13_lv_nmos lv sg13_lv_pmos lv sg13_hv_nmos hv sg13_hv_pmos hv}
    variable passives {rppd rhigh rsil cap_cmim cap_rfcmim}
    variable terminals {d g s b}
    variable global_nets {}
    variable pairs {
        lv {{d g} {d s} {d b} {g s} {g b} {s b}}
        hv_gate {{g s} {g d}}
        hv_vds {{d s}}
    }
}

proc ::voltages::fail {message} {
    return -code error -errorcode VOLTAGES $message
}

proc ::voltages::say {text} {
    puts $text
    flush stdout
}

# join continuation lines and drop comments
# Each statement keeps the number of its first line, so that a refusal can
# point into the file.
proc ::voltages::statements {path {title 0}} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "'$path' is missing or cannot be read"
    }
    set channel [open $path]
    fconfigure $channel -encoding iso8859-1
    set lines [split [read $channel] \n]
    close $channel

    set result {}
    set number 0
    foreach line $lines {
        incr number
        if {$title && $number == 1} continue
        set line [string trimright $line \r]
        regsub {(^|\s)[$;].*$} $line {} line
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} continue
        if {[string index $text 0] eq "+"} {
            if {[llength $result] == 0} {fail "$path line $number: a continuation line with no statement before it"}
            lset result end 1 "[lindex $result end 1] [string range $text 1 end]"
            continue
        }
        lappend result [list $number $text]
    }
    return $result
}

# split a statement
proc ::voltages::split_statement {text} {
    regsub -all {\s*=\s*} $text = text
    set names {}
    set parameters {}
    set in_parameters 0
    foreach token [regexp -all -inline {\S+} $text] {
        if {[string tolower $token] eq "params:"} {
            set in_parameters 1
        } elseif {[string first = $token] >= 0} {
            set in_parameters 1
            lassign [split $token =] key value
            dict set parameters [string tolower $key] $value
        } elseif {$in_parameters} {
            return -code error "'$token' follows the parameters"
        } else {
            lappend names $token
        }
    }
    return [list $names $parameters]
}

# convert a SPICE number to um
proc ::voltages::micrometres {text} {
    set scales {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15 a -18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number suffix]} {
        return -code error "'$text' is not a number"
    }
    set power 0
    if {$suffix ne ""} {set power [dict get $scales [string tolower $suffix]]}

    # scale by a whole power of ten, so that 0.6u and 600n both give 0.6 exactly
    set shift [expr {$power + 6}]
    if {$shift >= 0} {
        return [expr {double($number) * 10.0 ** $shift}]
    }
    return [expr {double($number) / 10.0 ** (-$shift)}]
}

# find the instance in the deck
proc ::voltages::find_instance {path name} {
    set found {}
    set block ""
    foreach statement [statements $path 1] {
        lassign $statement number text
        set first [string tolower [lindex [regexp -all -inline {\S+} $text] 0]]
        switch -- $first {
            .control {set block control; continue}
            .endc {set block ""; continue}
            .subckt {if {$block eq ""} {set block subckt}; continue}
            .ends {if {$block eq "subckt"} {set block ""}; continue}
        }
        if {$block ne "" || $first ne [string tolower $name]} continue
        if {[llength $found] > 0} {
            fail "$path lines [lindex $found 0] and $number both place an instance $name"
        }
        if {[catch {split_statement $text} parts]} {fail "$path line $number: cannot read the instance of $name: $parts"}
        lassign $parts names
        if {[llength $names] < 3} {fail "$path line $number: the instance of $name names no nets"}
        set found [list $number [lindex $names 0] [lrange $names 1 end-1] [string tolower [lindex $names end]]]
    }
    if {[llength $found] == 0} {fail "$path has no instance line for $name"}
    return $found
}

# read the globals of a deck
proc ::voltages::globals {path {title 0}} {
    set result {}
    foreach statement [statements $path $title] {
        set tokens [regexp -all -inline {\S+} [lindex $statement 1]]
        if {[string tolower [lindex $tokens 0]] eq ".global"} {
            foreach net [lrange $tokens 1 end] {lappend result [string tolower $net]}
        }
    }
    return $result
}

# read the subcircuits
proc ::voltages::read_cells {path} {
    set cells {}
    set current ""
    set body {}
    foreach statement [statements $path] {
        lassign $statement number text
        set first [string tolower [lindex [regexp -all -inline {\S+} $text] 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {fail "$path line $number: a .subckt inside $current, which is not supported"}
            if {[catch {split_statement $text} parts]} {fail "$path line $number: cannot read the .subckt line: $parts"}
            set names [lindex $parts 0]
            if {[llength $names] < 2} {fail "$path line $number: a .subckt line without a name"}
            set current [string tolower [lindex $names 1]]
            if {[dict exists $cells $current]} {
                fail "$path line $number: subcircuit $current is defined again (first at line [dict get $cells $current line])"
            }
            set ports [lmap port [lrange $names 2 end] {string tolower $port}]
            dict set cells $current [dict create line $number ports $ports]
            set body {}
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {fail "$path line $number: .ends outside a subcircuit"}
            dict set cells $current body $body
            set current ""
        } elseif {$current ne ""} {
            lappend body $statement
        }
    }
    if {$current ne ""} {fail "$path: subcircuit $current has no .ends"}
    return $cells
}

# expand a subcircuit
# Nets map to ground, to a global, to the parent's net through a port, or
# else to a node of this instance named by its path in lower case.
proc ::voltages::expand {path cells cell prefix nets depth devicesName} {
    variable models
    variable passives
    variable global_nets
    upvar 1 $devicesName devices
    if {$depth > 50} {fail "$path: subcircuits nest deeper than 50 levels below $prefix, so $cell must contain itself"}
    set node_map {}
    foreach port [dict get $cells $cell ports] net $nets {dict set node_map $port $net}

    foreach statement [dict get $cells $cell body] {
        lassign $statement number text
        set where "$path line $number"
        set kind [string tolower [string index $text 0]]
        switch -- $kind {
            r - c - l {
                if {[llength [regexp -all -inline {\S+} $text]] < 3} {fail "$where: cannot read '$text'"}
                continue
            }
            m {fail "$where: an M line ([lindex [regexp -all -inline {\S+} $text] 0]), where the kit's MOS devices are X instances"}
            . {
                if {[string tolower [lindex [regexp -all -inline {\S+} $text] 0]] eq ".param"} continue
                fail "$where: cannot read '$text' inside subcircuit $cell"
            }
            x {}
            default {fail "$where: cannot read '$text', which is not a MOS device, a passive device or a subcircuit instance"}
        }

        if {[catch {split_statement $text} parts]} {fail "$where: cannot read '$text': $parts"}
        lassign $parts names parameters
        if {[llength $names] < 2} {fail "$where: cannot read '$text'"}
        set instance [lindex $names 0]
        set model [string tolower [lindex $names end]]
        set local {}
        foreach net [lrange $names 1 end-1] {
            set net [string tolower $net]
            if {$net in {0 gnd}} {
                lappend local 0
            } elseif {[dict exists $node_map $net]} {
                lappend local [dict get $node_map $net]
            } elseif {$net in $global_nets} {
                lappend local $net
            } else {
                lappend local "[string tolower $prefix].$net"
            }
        }

        if {[dict exists $models $model]} {
            if {[llength $local] != 4} {fail "$where: $instance ($model) has [llength $local] terminals, not d g s b"}
            if {![dict exists $parameters l]} {fail "$where: $instance ($model) has no l"}
            if {[catch {micrometres [dict get $parameters l]} length]} {fail "$where: $instance ($model): l $length"}
            lappend devices [dict create path $prefix.$instance model $model nodes $local length $length where $where]
        } elseif {$model in $passives} {
            continue
        } elseif {[dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $local]} {
                fail "$where: $instance connects [llength $local] nets, but $model has [llength $ports] ports"
            }
            expand $path $cells $model $prefix.$instance $local [expr {$depth + 1}] devices
        } else {
            fail "$where: $instance uses $model, which is neither a kit MOS device, a passive device nor a subcircuit of the file"
        }
    }
}

# open a raw file
proc ::voltages::raw_header {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "raw file '$path' is missing or cannot be read"
    }
    set channel [open $path]
    fconfigure $channel -translation binary
    try {
        set header [read_header $path $channel]
    } on error {message options} {
        close $channel
        return -options $options $message
    }
    return $header
}

# read the header
proc ::voltages::read_header {path channel} {
    set names {}
    set flags {}
    set section top
    set count 0
    set variables -1
    set points -1
    while {1} {
        if {[gets $channel line] < 0} {fail "raw file '$path' ends in its header, before its data"}
        set line [string trimright $line \r]
        incr count
        if {$section eq "variables" && [regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name type]} {
            if {$index != [llength $names]} {
                fail "raw file '$path' lists variable $index where [llength $names] is expected"
            }
            lappend names [list [string tolower $name] [string tolower $type]]
            continue
        }
        if {[regexp {^(Binary|Values):\s*$} $line -> format]} break
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value] || ($count > 100 && $section ne "variables")} {
            fail "raw file '$path' is garbled in its header at line $count"
        }
        switch -- $key {
            Flags {set flags [regexp -all -inline {\S+} [string tolower $value]]}
            "No. Variables" {set variables $value}
            "No. Points" {set points $value}
            Variables {set section variables}
        }
    }

    # check counts and flags
    foreach {name value} [list variables $variables points $points] {
        if {![string is integer -strict $value] || $value < 0} {
            fail "raw file '$path' gives no readable number of $name"
        }
    }
    if {"complex" in $flags} {fail "raw file '$path' holds a complex plot, and only real data can be checked"}
    if {"real" ni $flags} {fail "raw file '$path' has flags '[join $flags]', not real"}
    if {[llength $names] != $variables || $variables == 0} {
        fail "raw file '$path' lists [llength $names] variables, and its header gives $variables"
    }
    if {$points == 0} {fail "raw file '$path' holds no points"}
    dict create path $path channel $channel names $names variables $variables points $points \
        format [expr {$format eq "Binary" ? "binary" : "ASCII"}] offset [tell $channel]
}

# index the node voltages
proc ::voltages::node_index {header} {
    set index {}
    set number -1
    foreach entry [dict get $header names] {
        incr number
        lassign $entry name type
        if {$type ne "voltage"} continue
        if {[regexp {^v\((.+)\)$} $name -> node]} {
            dict set index $node $number
        } elseif {![dict exists $index $name]} {
            dict set index $name $number
        }
    }
    return $index
}

# check the binary size
proc ::voltages::check_binary {header} {
    set path [dict get $header path]
    set size [expr {[dict get $header variables] * 8}]
    set needed [expr {$size * [dict get $header points]}]
    set held [expr {[file size $path] - [dict get $header offset]}]
    if {$held < $needed} {
        fail "raw file '$path' is truncated: it holds data for [expr {$held / $size}] of the [dict get $header points] points its header gives"
    }
    if {$held > $needed} {
        set channel [dict get $header channel]
        seek $channel [expr {[dict get $header offset] + $needed}]
        set next [read $channel 6]
        seek $channel [dict get $header offset]
        if {$next eq "Title:"} {fail "raw file '$path' holds more than one plot, and exactly one is checked"}
        fail "raw file '$path' has [expr {$held - $needed}] bytes past its last point"
    }
}

# read an ASCII raw file
proc ::voltages::ascii_points {header} {
    set path [dict get $header path]
    set channel [dict get $header channel]
    set tokens [regexp -all -inline {\S+} [read $channel]]
    set variables [dict get $header variables]
    set points [dict get $header points]
    set result {}
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        set row [lrange $tokens $position [expr {$position + $variables}]]
        if {[llength $row] < $variables + 1} {
            fail "raw file '$path' is truncated: it holds data for $point of the $points points its header gives"
        }
        if {[lindex $row 0] ne $point} {
            fail "raw file '$path' is garbled: point $point starts with '[lindex $row 0]'"
        }
        set values {}
        foreach value [lrange $row 1 end] {
            if {[string first , $value] >= 0} {fail "raw file '$path' holds a complex value at point $point"}
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value] || abs(double($value)) == Inf} {
                fail "raw file '$path' is garbled: '$value' at point $point is not a finite number"
            }
            lappend values [expr {double($value)}]
        }
        lappend result $values
        incr position [expr {$variables + 1}]
    }
    if {$position < [llength $tokens]} {
        if {[lindex $tokens $position] eq "Title:"} {fail "raw file '$path' holds more than one plot, and exactly one is checked"}
        fail "raw file '$path' is garbled: '[lindex $tokens $position]' follows its last point"
    }
    return $result
}

# find every pair's peak
# Ground is taken as one more variable of value 0, so that every pair is a
# plain difference of two list entries.
proc ::voltages::peaks {header pairs {span {}}} {
    set path [dict get $header path]
    set channel [dict get $header channel]
    set variables [dict get $header variables]
    set points [dict get $header points]
    set count [expr {[llength $pairs] / 2}]
    set peaks [lrepeat $count -1.0]
    set times [lrepeat $count 0.0]

    if {[dict get $header format] eq "binary"} {
        check_binary $header
        set size [expr {$variables * 8}]
    } else {
        set rows [ascii_points $header]
    }

    set point 0
    set inside 0
    try {
        for {set point 0} {$point < $points} {incr point} {
            if {[dict get $header format] eq "binary"} {
                set data [read $channel $size]
                if {[string length $data] != $size} {
                    fail "raw file '$path' is truncated at point $point"
                }
                binary scan $data q$variables values
            } else {
                set values [lindex $rows $point]
            }
            lappend values 0.0
            set time [lindex $values 0]
            if {[llength $span] == 2 && ($time < [lindex $span 0] || $time > [lindex $span 1])} continue
            incr inside
            set k 0
            foreach {first second} $pairs {
                set value [expr {abs([lindex $values $first] - [lindex $values $second])}]
                if {$value > [lindex $peaks $k]} {
                    lset peaks $k $value
                    lset times $k $time
                }
                incr k
            }
        }
    } trap VOLTAGES {message} {
        fail $message
    } on error {message} {
        fail "raw file '$path' holds a value at point $point that is not a finite number ($message)"
    }
    if {$inside == 0} {fail "raw file '$path' holds no point in the span from [lindex $span 0] to [lindex $span 1] s"}
    foreach peak $peaks {
        if {$peak == Inf} {fail "raw file '$path' holds an infinite voltage"}
    }
    return [list $peaks $times]
}

# read a time span
proc ::voltages::read_span {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "span file '$path' is missing or cannot be read"
    }
    set channel [open $path]
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel
    lassign $words from to
    if {[llength $words] != 2 || ![string is double -strict $from] || ![string is double -strict $to] || $from >= $to} {
        fail "span file '$path' holds '[join $words]', not a start and a later end in seconds"
    }
    return [list $from $to]
}

# describe a moment of the record
proc ::voltages::moment {header time} {
    set scale [lindex [dict get $header names] 0]
    if {[lindex $scale 1] eq "time"} {
        return "at [format %.6g [expr {$time * 1e6}]] us"
    }
    if {[dict get $header points] == 1} {return "at the operating point"}
    return "at [lindex $scale 0] [format %.6g $time]"
}

# report one figure
proc ::voltages::report {figure value text} {
    variable limits
    foreach {name kind limit unit section} $limits {
        if {$name ne $figure} continue
        set shown [format %.4f $value]
        set over [expr {$kind eq "max" ? $shown > $limit : $shown < $limit}]
        set bound [expr {$kind eq "max" ? "$limit $unit" : "at least $limit $unit"}]
        set verdict [expr {$over ? "over the limit of $bound" : "within the limit of $bound"}]
        say "$figure = $shown"
        say "$figure: $text, $verdict (SG13G2 Process Specification, section $section)"
        return
    }
    fail "no limit for $figure"
}

proc ::voltages::main {arguments} {
    variable models
    variable terminals
    variable pairs
    set started [clock milliseconds]

    # take the arguments
    set folder ""
    set span_file ""
    while {[lindex $arguments 0] in {-dir -span}} {
        set option [lindex $arguments 0]
        if {[llength $arguments] < 2} {fail "$option needs a value"}
        if {$option eq "-dir"} {set folder [lindex $arguments 1]} else {set span_file [lindex $arguments 1]}
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2} {
        fail "usage: tclsh checks/device_voltages.tcl ?-dir FOLDER? ?-span FILE? INSTANCE RAWFILE"
    }
    lassign $arguments instance raw
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            fail "SIGNOFF_DIR is not set and no -dir FOLDER is given, so there is no run folder"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {![file isdirectory $folder] || ![file readable $folder]} {
        fail "run folder '$folder' is missing or cannot be read"
    }

    # read the time span
    set span {}
    if {$span_file ne ""} {
        set span [read_span [file join $folder $span_file]]
        say [format "device_voltages: only from %.4f to %.4f ns" [expr {[lindex $span 0] * 1e9}] [expr {[lindex $span 1] * 1e9}]]
    }

    # read the netlists
    set deck [file join $folder run.sp]
    set cells_path [file join $folder cells.spice]
    lassign [find_instance $deck $instance] line name nets cell
    if {![file isfile $cells_path] || ![file readable $cells_path]} {
        fail "'$cells_path' is missing or cannot be read"
    }
    variable global_nets [concat [globals $deck 1] [globals $cells_path]]
    set cells [read_cells $cells_path]
    if {![dict exists $cells $cell]} {
        fail "$deck line $line: $name uses $cell, which is not a subcircuit of $cells_path"
    }
    set ports [dict get $cells $cell ports]
    if {[llength $ports] != [llength $nets]} {
        fail "$deck line $line: $name connects [llength $nets] nets, but $cell has [llength $ports] ports"
    }
    set top {}
    foreach net $nets {
        set net [string tolower $net]
        lappend top [expr {$net in {0 gnd} ? 0 : $net}]
    }
    set devices {}
    expand $cells_path $cells $cell $name $top 0 devices

    # count the devices by model
    set counts {}
    foreach model [dict keys $models] {dict set counts $model 0}
    foreach device $devices {dict incr counts [dict get $device model]}
    if {[llength $devices] == 0} {fail "$name ($cell) holds no MOS device"}
    set listed [lmap {model number} $counts {format "%d %s" $number $model}]
    set noun [expr {[llength $devices] == 1 ? "device" : "devices"}]
    say "device_voltages: $name ($cell) holds [llength $devices] MOS $noun: [join $listed {, }]"

    # map every terminal to a raw variable
    set header [raw_header [file join $folder $raw]]
    set index [node_index $header]
    set ground [dict get $header variables]
    set missing {}
    set terminal_index {}
    foreach device $devices {
        set numbers {}
        foreach terminal $terminals node [dict get $device nodes] {
            if {$node eq "0"} {
                lappend numbers $ground
            } elseif {[dict exists $index $node]} {
                lappend numbers [dict get $index $node]
            } else {
                lappend missing "node $node (terminal $terminal of [dict get $device path], [dict get $device where])"
                lappend numbers {}
            }
        }
        lappend terminal_index $numbers
    }
    if {[llength $missing] > 0} {
        close [dict get $header channel]
        set more [expr {[llength $missing] > 1 ? ", and [expr {[llength $missing] - 1}] more terminals are missing" : ""}]
        fail "[lindex $missing 0] is not in raw file [file join $folder $raw]$more"
    }

    # list the node pairs, each once
    set pair_number {}
    set pair_list {}
    set device_pairs {}
    foreach device $devices numbers $terminal_index {
        set class [dict get $models [dict get $device model]]
        set wanted {}
        set groups [expr {$class eq "lv" ? "lv" : "hv_gate hv_vds"}]
        foreach group $groups {
            foreach pair [dict get $pairs $group] {
                lassign $pair from to
                set first [lindex $numbers [lsearch $terminals $from]]
                set second [lindex $numbers [lsearch $terminals $to]]
                if {$first > $second} {lassign [list $second $first] first second}
                if {![dict exists $pair_number $first,$second]} {
                    dict set pair_number $first,$second [dict size $pair_number]
                    lappend pair_list $first $second
                }
                dict lappend wanted $group [list $from-$to [dict get $pair_number $first,$second]]
            }
        }
        lappend device_pairs $wanted
    }
    say "device_voltages: reading [dict get $header points] points of [dict get $header variables] vectors ([dict get $header format]) from [dict get $header path] for [dict size $pair_number] node pairs"

    # find the peaks
    lassign [peaks $header $pair_list $span] peaks times
    close [dict get $header channel]
    say "device_voltages: [dict get $header points] points read in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

    # pick the worst devices
    foreach {figure group} {lv_max_v lv hv_gate_max_v hv_gate hv_vds_max_v hv_vds} {
        set worst {}
        foreach device $devices wanted $device_pairs {
            if {![dict exists $wanted $group]} continue
            foreach entry [dict get $wanted $group] {
                lassign $entry label number
                set peak [lindex $peaks $number]
                if {[llength $worst] == 0 || $peak > [lindex $worst 0]} {
                    set worst [list $peak [dict get $device path] $label [lindex $times $number]]
                }
            }
        }
        if {[llength $worst] == 0} {
            set class [expr {$group eq "lv" ? "sg13_lv" : "sg13_hv"}]
            say "$figure: no ${class}_nmos or ${class}_pmos device in $name, so no figure"
            continue
        }
        lassign $worst peak path label time
        report $figure $peak "worst $path $label [format %.4f $peak] V [moment $header $time]"
    }

    # pick the shortest devices
    foreach {figure model} {hvn_l_min_um sg13_hv_nmos hvp_l_min_um sg13_hv_pmos} {
        set least {}
        foreach device $devices {
            if {[dict get $device model] ne $model} continue
            if {[llength $least] == 0 || [dict get $device length] < [lindex $least 0]} {
                set least [list [dict get $device length] [dict get $device path]]
            }
        }
        if {[llength $least] == 0} {
            say "$figure: no $model device in $name, so no figure"
            continue
        }
        lassign $least length path
        report $figure $length "shortest $path l [format %.4f $length] um"
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::voltages::main $::argv} message]} {
        puts "device_voltages: $message"
        puts stderr "device_voltages: $message"
        exit 1
    }
}
