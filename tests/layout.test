# Layout generators
source [file join [file dirname [info script]] common.tcl]

if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}
set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

# keep the kit's preprocessed PCell modules out of the shared temporary folder
set ::env(TMPDIR) [scratch layout_tmp]

# run the generator on one params folder
proc generate {params out args} {
    cd $::root
    set status [catch {exec klayout -zz -r layout/generate.py -rd params=$params -rd out=$out {*}$args 2>@1} output]
    return [list $status $output]
}

proc read_binary {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# copy the committed params, with some values changed or dropped
proc params_copy {folder changes {drop {}}} {
    foreach cell {bocamp_cascode bocamp_driver} {
        set values [::bocsize::writer::params_read [file join $::root cells $cell.params.tcl]]
        dict for {name value} $changes {
            if {[dict exists $values $name]} {dict set values $name $value}
        }
        foreach name $drop {dict unset values $name}
        ::bocsize::write_file [file join $folder $cell.params.tcl] \
            [::bocsize::writer::params_text "bocsize driver" $cell $values]
    }
}

set base [scratch layout]
puts "generating both cells from the committed params"
lassign [generate cells [file join $base gds]] status log
puts $log

test layout-both {both cells are written, the core kept as a subcell of the driver} -body {
    set found {}
    foreach cell {bocamp_cascode bocamp_driver} {
        set path [file join $base gds $cell.gds]
        if {[file exists $path]} {lappend found $cell}
    }
    set nested [expr {[string first bocamp_cascode [read_binary [file join $base gds bocamp_driver.gds]]] >= 0}]
    list $status $found $nested [regexp {devices placed} $log] [regexp {wrote .*bocamp_driver.gds} $log]
} -result {0 {bocamp_cascode bocamp_driver} 1 1 1}

test layout-follows-sizes {a changed size changes the layout} -body {
    set folder [file join $base wider]
    file mkdir $folder
    params_copy $folder {m1_w 240.0 m1_ng 48 m2_w 960.0 m2_ng 192}
    puts "  generating the core with M1 240 um in 48 fingers, M2 960 um in 192"
    lassign [generate $folder [file join $folder gds] -rd cell=bocamp_cascode] code output
    if {$code} {return "generator failed: $output"}
    expr {[read_binary [file join $folder gds bocamp_cascode.gds]] ne [read_binary [file join $base gds bocamp_cascode.gds]]}
} -result 1

test layout-missing-file {a missing params file stops the generator with its path} -body {
    lassign [generate [file join $base none] [file join $base none gds]] code output
    list $code [regexp {params file .*bocamp_cascode.params.tcl is missing} $output]
} -result {1 1}

test layout-missing-key {a params file without a key stops the generator with the key} -body {
    set folder [file join $base short]
    file mkdir $folder
    params_copy $folder {} {cf_count}
    lassign [generate $folder [file join $folder gds]] code output
    list $code [regexp {has no 'cf_count'} $output]
} -result {1 1}

test layout-garbled {a garbled line stops the generator with its number} -body {
    set folder [file join $base garbled]
    file mkdir $folder
    params_copy $folder {}
    set channel [open [file join $folder bocamp_cascode.params.tcl] a]
    puts $channel "set m2_w \[expr 3\]"
    close $channel
    lassign [generate $folder [file join $folder gds]] code output
    list $code [regexp {line \d+ is not 'set name number'} $output]
} -result {1 1}

test layout-zero-fingers {a finger count of zero is refused} -body {
    set folder [file join $base zero]
    file mkdir $folder
    params_copy $folder {m2_ng 0}
    lassign [generate $folder [file join $folder gds] -rd cell=bocamp_cascode] code output
    list $code [regexp {'m2_ng' must be positive} $output]
} -result {1 1}

cleanupTests
