# Device voltage check
source [file join [file dirname [info script]] common.tcl]

set ::script [file join $::root checks device_voltages.tcl]
set ::cases [file join $::tests cases device_voltages]

# run the check
proc run_check {arguments {folder ""}} {
    set errors [file join $::root build test device_voltages.stderr]
    file mkdir [file dirname $errors]
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {set ::env(SIGNOFF_DIR) $folder}
    set here [pwd]
    cd $::root
    set status [catch {exec [info nameofexecutable] $::script {*}$arguments 2> $errors} output options]
    cd $here
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {error "the check did not run: $output"}
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel

    # split figures from their text lines
    set figures {}
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^(\w+): (.*)$} $line -> name text]} {
            dict set lines $name $text
        }
    }
    return [list $code $figures $lines $message $output]
}

# run one case folder
proc check_case {name {raw case.raw}} {
    set result [run_check [list -dir [file join $::cases $name] xdut $raw]]
    lassign $result code figures lines message
    if {$code == 0} {
        puts "  $name: [join [lmap {figure value} $figures {list $figure $value}] {, }]"
    } else {
        puts "  $name: exit $code, $message"
    }
    return $result
}

# read a figure
proc verdict {result figure} {
    lassign $result code figures lines
    if {$code != 0} {return "exit $code"}
    if {![dict exists $figures $figure]} {return "no $figure"}
    set text [dict get $lines $figure]
    if {[string first = $text] >= 0} {return "an equals sign in '$text'"}
    list [dict get $figures $figure] [expr {[string match "*over the limit*" $text] ? "over" : "within"}]
}

# read the worst device
proc worst {result figure} {
    lassign $result code figures lines
    if {![dict exists $lines $figure]} {return "no text line for $figure"}
    set text [dict get $lines $figure]
    if {![regexp {^(?:worst|shortest) (\S+) (\S+) } $text -> path label]} {
        return "unread line '$text'"
    }
    set time ""
    regexp { at (\S+) us,} $text -> time
    string trim "$path $label $time"
}

# convert to binary
proc binary_raw {source target} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set split [string first "Values:\n" $text]
    set header [string range $text 0 [expr {$split - 1}]]
    set values [regexp -all -inline {\S+} [string range $text [expr {$split + 8}] end]]
    regexp {No. Variables: (\d+)} $header -> variables
    set numbers {}
    for {set position 0} {$position < [llength $values]} {incr position [expr {$variables + 1}]} {
        lappend numbers {*}[lrange $values [expr {$position + 1}] [expr {$position + $variables}]]
    }
    set channel [open $target w]
    fconfigure $channel -translation binary
    puts -nonewline $channel "${header}Binary:\n[binary format q* $numbers]"
    close $channel
}

# copy a case
proc scratch_case {name from} {
    set folder [scratch device_voltages/$name]
    foreach file {run.sp cells.spice case.raw} {
        file copy -force [file join $::cases $from $file] [file join $folder $file]
    }
    return $folder
}

# check each limit
foreach {name figure expected} {
    hv_gate_over hv_gate_max_v {3.4000 over}
    hv_gate_under hv_gate_max_v {3.2000 within}
    lv_over lv_max_v {1.7000 over}
    lv_under lv_max_v {1.6000 within}
    vds_over hv_vds_max_v {5.4000 over}
    vds_under hv_vds_max_v {5.2000 within}
    length_short hvn_l_min_um {0.5000 over}
    length_short hvp_l_min_um {0.4500 over}
    length_at_limit hvn_l_min_um {0.6000 within}
    length_at_limit hvp_l_min_um {0.5000 within}
} {
    test device_voltages-$name-$figure "$name gives $figure [join $expected {, }]" -body {
        verdict [check_case $name] $figure
    } -result $expected
}

# report an absent class
test device_voltages-no-class {a cell without thin-oxide devices prints a line and no lv figure} -body {
    lassign [check_case hv_gate_over] code figures lines
    list $code [dict exists $figures lv_max_v] [string match "no sg13_lv_nmos or sg13_lv_pmos device in xdut*" [dict get $lines lv_max_v]] [dict exists $figures hvp_l_min_um]
} -result {0 0 1 0}

# pick the worst in both orders
test device_voltages-order-first {the worst device placed first, at its first point, is picked} -body {
    set result [check_case order_first]
    list [verdict $result hv_gate_max_v] [worst $result hv_gate_max_v] [worst $result hv_vds_max_v] [worst $result hvn_l_min_um]
} -result {{2.5000 within} {xdut.XA g-s 1} {xdut.XB d-s 1} {xdut.XA l}}

test device_voltages-order-last {the worst device placed last, at its last point, is picked} -body {
    set result [check_case order_last]
    list [verdict $result hv_gate_max_v] [worst $result hv_gate_max_v] [worst $result hv_vds_max_v] [worst $result hvn_l_min_um]
} -result {{2.5000 within} {xdut.XB g-s 2} {xdut.XA d-s 1} {xdut.XB l}}

# read both netlist forms
test device_voltages-hierarchy {a nested stage maps its ports to the parent's nets and to ground} -body {
    set result [check_case hierarchy]
    list [verdict $result lv_max_v] [worst $result lv_max_v] [verdict $result hv_gate_max_v] [worst $result hv_gate_max_v]
} -result {{1.5000 within} {xdut.X1.XM2 d-s 1} {2.8000 within} {xdut.XM0 g-d 1}}

test device_voltages-flat {an extracted netlist with parasitics and kit passives is read} -body {
    set result [check_case flat]
    list [verdict $result lv_max_v] [worst $result lv_max_v] [verdict $result hv_gate_max_v] [worst $result hv_gate_max_v] \
        [verdict $result hv_vds_max_v] [verdict $result hvp_l_min_um]
} -result {{1.1900 within} {xdut.X0 d-s 1} {1.1000 within} {xdut.X1 g-d 1} {1.9100 within} {1.0000 within}}

# take the run folder from the environment
test device_voltages-signoff-dir {SIGNOFF_DIR names the run folder when -dir is not given} -body {
    lassign [run_check {xdut case.raw} [file join $::cases lv_over]] code figures
    puts "  SIGNOFF_DIR: exit $code, lv_max_v [dict get $figures lv_max_v]"
    list $code [dict get $figures lv_max_v]
} -result {0 1.7000}

test device_voltages-no-folder {neither SIGNOFF_DIR nor -dir fails} -body {
    lassign [run_check {xdut case.raw}] code figures lines message output
    puts "  no folder: exit $code, $message"
    list $code [dict size $figures] [string match "*SIGNOFF_DIR is not set*" $message] [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 0 1 1}

# read binary raw files
test device_voltages-binary {the binary form of a case gives the figures of its ASCII form} -body {
    set folder [scratch_case binary hierarchy]
    binary_raw [file join $folder case.raw] [file join $folder case.bin]
    lassign [run_check [list -dir $folder xdut case.bin]] code figures
    puts "  binary: exit $code, [join [lmap {figure value} $figures {list $figure $value}] {, }]"
    list $code $figures
} -result {0 {lv_max_v 1.5000 hv_gate_max_v 2.8000 hv_vds_max_v 3.0000 hvn_l_min_um 0.6000}}

test device_voltages-truncated-binary {a binary raw cut short by 4 bytes fails} -body {
    set folder [scratch_case truncated hierarchy]
    binary_raw [file join $folder case.raw] [file join $folder case.bin]
    set size [file size [file join $folder case.bin]]
    set channel [open [file join $folder case.bin] r+]
    chan truncate $channel [expr {$size - 4}]
    close $channel
    lassign [run_check [list -dir $folder xdut case.bin]] code figures lines message
    puts "  truncated: exit $code, $message"
    list $code [dict size $figures] [string match "*case.bin' is truncated: it holds data for 1 of the 2 points*" $message]
} -result {1 0 1}

# refuse broken inputs
foreach {name raw pattern} {
    missing_raw absent.raw {*raw file '*absent.raw' is missing or cannot be read}
    missing_node case.raw {*node xdut.x (terminal d of xdut.XM1, *cells.spice line 3) is not in raw file *case.raw}
    garbled_ascii case.raw {*case.raw' is garbled: '3.4.0' at point 1 is not a finite number}
    complex case.raw {*case.raw' holds a complex plot*}
    no_points case.raw {*case.raw' holds no points}
    unparsed_line case.raw {*cells.spice line 3: cannot read 'XM1 x IN VSS sg13_hv_nmos w=1u l=0.6u VSS'*}
    unknown_model case.raw {*cells.spice line 5: XD1 uses dantenna, which is neither*}
    m_line case.raw {*cells.spice line 3: an M line (M1)*}
    no_instance case.raw {*run.sp has no instance line for xdut}
    no_subcircuit case.raw {*run.sp line 3: xdut uses vamp, which is not a subcircuit of *cells.spice}
    no_device case.raw {*xdut (vcell) holds no MOS device}
} {
    test device_voltages-fail-$name "$name stops the check with its message" -body {
        set folder [expr {$name eq "missing_raw" ? "hv_gate_over" : $name}]
        lassign [check_case $folder $raw] code figures lines message output
        list $code [dict size $figures] [string match $pattern $message] [string match $pattern [string trim $output]]
    } -result {1 0 1 1}
}

# limit the check to a time span
proc span_case {name text} {
    set folder [scratch_case $name order_last]
    if {$text ne "absent"} {
        set channel [open [file join $folder span.txt] w]
        puts $channel $text
        close $channel
    }
    run_check [list -dir $folder -span span.txt xdut case.raw]
}

test device_voltages-span-inside {a span around the middle point leaves out the worse last point} -body {
    set result [span_case span_inside "5e-7 1.5e-6"]
    lassign $result code figures lines message
    puts "  span_inside: exit $code, [join [lmap {figure value} $figures {list $figure $value}] {, }] $message"
    list $code [verdict $result hv_gate_max_v] [worst $result hv_gate_max_v]
} -result {0 {2.0000 within} {xdut.XA g-s 1}}

test device_voltages-span-whole {a span around every point gives the figures of the whole record} -body {
    set result [span_case span_whole "0 2e-6"]
    list [lindex $result 0] [verdict $result hv_gate_max_v] [worst $result hv_gate_max_v]
} -result {0 {2.5000 within} {xdut.XB g-s 2}}

foreach {name text pattern} {
    span_empty "2.5e-6 3e-6" {*holds no point in the span from 2.5e-6 to 3e-6 s}
    span_reversed "1.5e-6 5e-7" {*span file '*span.txt' holds '1.5e-6 5e-7', not a start and a later end*}
    span_garbled "5e-7" {*span file '*span.txt' holds '5e-7', not a start and a later end*}
    span_missing absent {*span file '*span.txt' is missing or cannot be read}
} {
    test device_voltages-fail-$name "$name stops the check with its message" -body {
        lassign [span_case $name $text] code figures lines message
        puts "  $name: exit $code, $message"
        list $code [dict size $figures] [string match $pattern $message]
    } -result {1 0 1}
}

test device_voltages-fail-no-cells {a run folder without cells.spice stops the check} -body {
    set folder [scratch_case no_cells hv_gate_over]
    file delete [file join $folder cells.spice]
    lassign [run_check [list -dir $folder xdut case.raw]] code figures lines message
    puts "  no_cells: exit $code, $message"
    list $code [dict size $figures] [string match "*cells.spice' is missing or cannot be read" $message]
} -result {1 0 1}

# compare with hand values through ngspice
# The thick-oxide gate sits at 3.4 V DC and its drain follows a PWL from 1 V
# up to 4.5 V at 1 us. The thin-oxide drain is a 1 V + 0.7 V sine against a
# 0.2 V gate, a 0.1 V source and a grounded body, so its peak is 1.7 V from
# drain to body. Each gate is fed through 1 kOhm inside a nested subcircuit,
# so that the internal node names come from ngspice itself.
set ::ngspice_cells {* hand-value cell
.subckt vcheck GH DH GL DL SL VSS
RGH GH ghi 1k
XM1 DH ghi VSS VSS sg13_hv_nmos w=1u l=0.6u
X1 DL GL SL VSS stage
.ends vcheck

.subckt stage D G S B
RG G gi 1k
XM2 D gi S B sg13_lv_nmos w=1u l=0.13u
.ends stage
}

set ::ngspice_deck {* device voltage check on hand values
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include cells.spice
VGH gh 0 3.4
VDH dh 0 pwl(0 1 1u 4.5 2u 2)
VGL gl 0 0.2
VDL dl 0 sin(1 0.7 1meg)
VSL sl 0 0.1
xdut gh dh gl dl sl 0 vcheck
.control
set num_threads=1
op
write op.raw
tran 1n 2u 0 1n
write tran.raw
.endc
.end
}

# run the hand-value deck once
proc ngspice_run {} {
    if {[info exists ::ngspice_folder]} {return $::ngspice_folder}
    if {[auto_execok ngspice] eq ""} {error "ngspice is not on PATH, so the hand-value run cannot be made"}
    set folder [scratch device_voltages/ngspice]
    ::bocsize::write_file [file join $folder cells.spice] $::ngspice_cells
    puts "  ngspice: [::bocsize::lut::ngspice_version], running in $folder"
    ::bocsize::ngspice $folder run $::ngspice_deck
    set ::ngspice_folder $folder
    return $folder
}

# compare a figure with its hand value to 1 mV
proc near {figures name expected} {
    if {![dict exists $figures $name]} {return "no $name"}
    set value [dict get $figures $name]
    expr {abs($value - $expected) <= 1e-3 ? "ok" : "$name $value"}
}

test device_voltages-ngspice-tran {a binary transient raw from ngspice gives the hand values} -body {
    lassign [run_check [list -dir [ngspice_run] xdut tran.raw]] code figures lines message
    puts "  tran: exit $code, [join [lmap {figure value} $figures {list $figure $value}] {, }] $message"
    lassign [worst [list $code $figures $lines] lv_max_v] path label time
    list $code [near $figures lv_max_v 1.7] [near $figures hv_gate_max_v 3.4] [near $figures hv_vds_max_v 4.5] \
        [near $figures hvn_l_min_um 0.6] $path $label [expr {abs($time - 0.25) < 0.002}] \
        [lindex [verdict [list $code $figures $lines] lv_max_v] 1] [lindex [worst [list $code $figures $lines] hv_vds_max_v] 2]
} -result {0 ok ok ok ok xdut.X1.XM2 d-b 1 over 1}

test device_voltages-ngspice-op {an operating-point raw from ngspice gives the DC hand values} -body {
    lassign [run_check [list -dir [ngspice_run] xdut op.raw]] code figures lines message
    puts "  op: exit $code, [join [lmap {figure value} $figures {list $figure $value}] {, }] $message"
    list $code [near $figures lv_max_v 1.0] [near $figures hv_gate_max_v 3.4] [near $figures hv_vds_max_v 1.0] \
        [string match "*at the operating point*" [dict get $lines lv_max_v]]
} -result {0 ok ok ok 1}

cleanupTests
