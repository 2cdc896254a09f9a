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
    foreach {cell generator} {bocamp_cascode driver bocamp_opamp opamp bocamp_driver driver} {
        set values [::bocsize::writer::params_read [file join $::root cells $cell.params.tcl]]
        dict for {name value} $changes {
            if {[dict exists $values $name]} {dict set values $name $value}
        }
        foreach name $drop {dict unset values $name}
        ::bocsize::write_file [file join $folder $cell.params.tcl] \
            [::bocsize::writer::params_text "bocsize $generator" $cell $values]
    }
}

# edit a topology copy
proc topology_copy {folder changes} {
    set channel [open [file join $::root lib bocsize topology.txt]]
    set text [read $channel]
    close $channel
    foreach {old new} $changes {
        set old [subst -nocommands -novariables $old]
        if {[string first $old $text] < 0} {error "topology.txt has no text '$old'"}
        set text [string map [list $old [subst -nocommands -novariables $new]] $text]
    }
    set path [file join $folder topology.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# sum up a refusal
proc refused {code output out} {
    set lines [split [string trimright $output \n] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {set lines [lrange $lines 0 end-1]}
    set errors [llength [lsearch -all $lines "layout: error: *"]]
    set written [llength [glob -nocomplain -directory $out *.gds]]
    list $code $errors [string match "layout: error: *" [lindex $lines end]] $written
}

# list the texts of a cell's own shapes
proc labels {gds} {
    set script [file join $::base labels.py]
    set channel [open $script w]
    puts $channel {import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
names = set()
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            names.add(shape.text_string)
print(" ".join(sorted(names)))}
    close $channel
    catch {exec klayout -zz -r $script -rd gds=$gds 2>@1} output
    return [lindex [split [string trim $output] \n] end]
}

set base [scratch layout]
puts "generating every cell from the committed params"
lassign [generate cells [file join $base gds]] status log
puts $log

test layout-all {every cell is written, the core and the op-amp kept as subcells of the driver} -body {
    set found {}
    foreach cell {bocamp_cascode bocamp_opamp bocamp_driver} {
        set path [file join $base gds $cell.gds]
        if {[file exists $path]} {lappend found $cell}
    }
    set driver [read_binary [file join $base gds bocamp_driver.gds]]
    set nested [list [expr {[string first bocamp_cascode $driver] >= 0}] [expr {[string first bocamp_opamp $driver] >= 0}]]
    list $status $found $nested [regexp {devices placed} $log] [regexp {wrote .*bocamp_driver.gds} $log]
} -result {0 {bocamp_cascode bocamp_opamp bocamp_driver} {1 1} 1 1}

test layout-driver-pins {the driver pins VOA and no longer VREP} -body {
    labels [file join $base gds bocamp_driver.gds]
} -result {IREF RFIN RFOUT VBO VDD VOA VSS}

test layout-opamp-pins {the op-amp pins its six ports} -body {
    labels [file join $base gds bocamp_opamp.gds]
} -result {INN INP OUT PB VDD VSS}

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

# broken counts
foreach {name key value cell} {
    m2-half     m2_ng     0.5   bocamp_cascode
    cc-half     cc_count  0.5   bocamp_opamp
    cbo-half    cbo_count 0.5   bocamp_driver
    mo-half     mo_ng     0.5   bocamp_opamp
    m2-fraction m2_ng     160.9 bocamp_cascode
} {
    test layout-count-$name "$key $value is refused with the params file, the key and the value" -body {
        set folder [file join $base count_$name]
        file mkdir $folder
        params_copy $folder [list $key $value]
        lassign [generate $folder [file join $folder gds]] code output
        concat [refused $code $output [file join $folder gds]] \
            [regexp "params file \\S*$cell.params.tcl: '$key' must be a whole number of at least 1, got $value" $output]
    } -result {1 1 1 0 1}
}

# whole counts
foreach {name changes cell} {
    m2-whole {m2_ng 161}     bocamp_cascode
    cc-whole {cc_count 2}    bocamp_opamp
} {
    test layout-count-$name "[join $changes { }] is drawn" -body {
        set folder [file join $base count_$name]
        file mkdir $folder
        params_copy $folder $changes
        puts "  generating $cell with [join $changes { }]"
        lassign [generate $folder [file join $folder gds] -rd cell=$cell] code output
        if {$code} {puts $output}
        list $code [file exists [file join $folder gds $cell.gds]]
    } -result {0 1}
}

test layout-column-over {an M1 current 1 % past the Metal1 column rating stops the core} -body {
    set folder [file join $base column_over]
    file mkdir $folder
    params_copy $folder {m1_w 60.0 m1_id 0.00713}
    puts "  generating the core with 1.5 um M1 fingers at 7.13 mA, one column 1 % over"
    lassign [generate $folder [file join $folder gds] -rd cell=bocamp_cascode] code output
    concat [refused $code $output [file join $folder gds]] \
        [regexp {an XM1 Metal1 column carries 0\.262\d mA, over its 0\.2600 mA rating} $output]
} -result {1 1 1 0 1}

test layout-column-under {an M1 current 1 % under the Metal1 column rating builds} -body {
    set folder [file join $base column_under]
    file mkdir $folder
    params_copy $folder {m1_w 60.0 m1_id 0.00699}
    puts "  generating the core with 1.5 um M1 fingers at 6.99 mA"
    lassign [generate $folder [file join $folder gds] -rd cell=bocamp_cascode] code output
    list $code [file exists [file join $folder gds bocamp_cascode.gds]] [regexp {XM1 straps in 2 bands} $output]
} -result {0 1 1}

# The top drain band's cuts end 3.86 um up the 5.02 um finger, so 1.16 um of a drain column
# drains through them, and the column serves two fingers of 19.3/40 mA.
test layout-column-closed-form {the committed core's worst column matches its closed form} -body {
    puts "  generating the core from the committed params"
    lassign [generate cells [file join $base closed_form gds] -rd cell=bocamp_cascode] code output
    if {![regexp {XM1 straps in (\d+) bands, Metal1 column ([0-9.]+) mA} $output -> bands column]} {
        return "no column line in: $output"
    }
    set values [::bocsize::writer::params_read [file join $::root cells bocamp_cascode.params.tcl]]
    set fingers [dict get $values m1_ng]
    set finger [expr {[dict get $values m1_w] / $fingers}]
    set expected [expr {2 * [dict get $values m1_id] * 1e3 / $fingers * 1.16 / $finger}]
    puts [format "  %d bands, column %.4f mA, closed form %.4f mA" $bands $column $expected]
    list $code $bands [expr {abs($column - $expected) / $expected < 0.01}]
} -result {0 5 1}

# run the column check on rows given as plain records
proc column_check {name rows} {
    set script [file join $::base column_$name.py]
    set text {import sys
sys.path.insert(0, "@LAYOUT@")
from types import SimpleNamespace
from common import Box, LayoutError
import cascode

def row(cuts):
    return SimpleNamespace(polys=[0, 0], active=Box(0, 0, 1, 5), stripes=[Box(0, 0, 0.26, 5)] * 3, cuts=cuts)

try:
    print("load", " ".join("%.6f" % (value * 1e3) for value in cascode.column_load([@ROWS@], 0.1e-3)))
except LayoutError as error:
    print("error", error)
}
    set channel [open $script w]
    puts $channel [string map [list @LAYOUT@ [file join $::root layout] @ROWS@ $rows] $text]
    close $channel
    catch {exec klayout -zz -r $script 2>@1} output
    return [lindex [split [string trim $output] \n] end]
}

# Two fingers of 0.1 mA on 5 um give an inner column 0.04 mA/um. One cut group at 2 to 3 um
# leaves runs of 2 um (0.08 mA) and 0.2 mA on its 2 cuts; groups at 0 to 1 and 4 to 5 um
# leave a run of 1.5 um.
set long {row([[(2, 3, 2)], [(2, 3, 2)], [(2, 3, 2)]])}
set short {row([[(0, 1, 2), (4, 5, 2)], [(0, 1, 2), (4, 5, 2)], [(0, 1, 2), (4, 5, 2)]])}
foreach {name rows} [list forward "$long, $short" backward "$short, $long"] {
    test layout-column-worst-$name "the worst column is taken over rows in either order ($name)" -body {
        column_check $name $rows
    } -result {load 0.080000 0.260000 0.100000}
}

test layout-column-no-cut {a column without a cut group is refused} -body {
    column_check no_cut {row([[(2, 3, 2)], [], [(2, 3, 2)]])}
} -result {error bocamp_cascode: XM1 column 1 has no Via1 cut to carry its current}

test layout-few-bands {a small M1 current needs only two strap bands} -body {
    set folder [file join $base few_bands]
    file mkdir $folder
    params_copy $folder {m1_id 0.009}
    puts "  generating the core with M1 at 9 mA"
    lassign [generate $folder [file join $folder gds] -rd cell=bocamp_cascode] code output
    list $code [regexp {XM1 straps in 2 bands} $output]
} -result {0 1}

test layout-cut-over {an M1 current 1 % past the Via1 cut rating stops the core} -body {
    set folder [file join $base cut_over]
    file mkdir $folder
    params_copy $folder {m1_id 0.02678}
    puts "  generating the core with M1 at 26.78 mA, one cut 1 % over in the best banding"
    lassign [generate $folder [file join $folder gds] -rd cell=bocamp_cascode] code output
    concat [refused $code $output [file join $folder gds]] \
        [regexp {an XM1 Via1 cut carries 0\.404\d mA, over its 0\.4000 mA rating} $output]
} -result {1 1 1 0 1}

test layout-cut-under {an M1 current 1 % under the Via1 cut rating builds} -body {
    set folder [file join $base cut_under]
    file mkdir $folder
    params_copy $folder {m1_id 0.02625}
    puts "  generating the core with M1 at 26.25 mA"
    lassign [generate $folder [file join $folder gds] -rd cell=bocamp_cascode] code output
    list $code [file exists [file join $folder gds bocamp_cascode.gds]] [regexp {XM1 straps in 8 bands} $output]
} -result {0 1 1}

test layout-strap-over {an M1 current 1 % past the core's VSS strap rating stops the driver} -body {
    set folder [file join $base strap_over]
    file mkdir $folder
    params_copy $folder {m1_w 803.2 m1_ng 160 m1_id 0.06465}
    puts "  generating the driver with M1 in 160 fingers at 64.65 mA, the strap 1 % over"
    lassign [generate $folder [file join $folder gds] -rd cell=bocamp_driver] code output
    concat [refused $code $output [file join $folder gds]] \
        [regexp {the core's VSS strap carries 64\.65 mA, over its 64\.00 mA rating} $output]
} -result {1 1 1 0 1}

test layout-strap-under {an M1 current 1 % under the core's VSS strap rating builds} -body {
    set folder [file join $base strap_under]
    file mkdir $folder
    params_copy $folder {m1_w 803.2 m1_ng 160 m1_id 0.06335}
    puts "  generating the driver with M1 in 160 fingers at 63.35 mA"
    lassign [generate $folder [file join $folder gds] -rd cell=bocamp_driver] code output
    list $code [file exists [file join $folder gds bocamp_driver.gds]]
} -result {0 1}

test layout-tie-strips {a core of seven XM2 rows gets two tie strips and keeps its N+Activ within reach} -body {
    set folder [file join $base tie_strips]
    file mkdir $folder
    params_copy $folder {m2_w 2832.0 m2_ng 400}
    puts "  generating the core with XM2 in 400 fingers"
    lassign [generate $folder [file join $folder gds] -rd cell=bocamp_cascode] code output
    set checked [lindex [layout_check latchup.py [file join $folder gds bocamp_cascode.gds] bocamp_cascode] 0]
    list $code [regexp {XM2 in 7 row\(s\)} $output] [regexp {2 substrate tie strip\(s\) between XM2 rows} $output] $checked
} -result {0 1 1 0}

test layout-tie-out-of-reach {a core whose XM1 block no tie can reach stops with the place} -body {
    set folder [file join $base tie_out_of_reach]
    file mkdir $folder
    params_copy $folder {m1_w 6024.0 m1_ng 1200}
    puts "  generating the core with XM1 in 1200 fingers, 16 rows under XM2"
    lassign [generate $folder [file join $folder gds] -rd cell=bocamp_cascode] code output
    concat [refused $code $output [file join $folder gds]] \
        [regexp {N\+Activ at \([0-9., ]+\)-\([0-9., ]+\) um lies beyond the 19\.0 um reach of every substrate tie} $output]
} -result {1 1 1 0 1}

test layout-topology-garbled {a garbled topology line stops the generator with its number} -body {
    set results {}
    set cases {
        "mos XMN1 sg13_hv_nmos mn1 PB IREF VSS VSS" "mos XMN1 sg13_hv_nmos mn1 PB IREF VSS"
        {needs 4 nets, got 3}
        "mos XMN1 sg13_hv_nmos mn1 PB IREF VSS VSS" "mosfet XMN1 sg13_hv_nmos mn1 PB IREF VSS VSS"
        {unknown line kind 'mosfet'}
        "mos XMN1 sg13_hv_nmos mn1 PB IREF VSS VSS" "mos XMN0 sg13_hv_nmos mn1 PB IREF VSS VSS"
        {instance XMN0 is given twice}
        "cell bocamp_cascode" "rppd XRQ rppd rq A B VSS\ncell bocamp_cascode"
        {'rppd' comes before any cell line}
    }
    foreach {old new message} $cases {
        set folder [file join $base topology_garbled_[llength $results]]
        file mkdir $folder
        params_copy $folder {}
        set topology [topology_copy $folder [list $old $new]]
        puts "  generating with the topology line '[lindex [split $new \n] 0]'"
        lassign [generate $folder [file join $folder gds] -rd topology=$topology] code output
        lappend results [concat [refused $code $output [file join $folder gds]] \
            [regexp {topology \S+ line \d+: } $output] [expr {[string first $message $output] >= 0}]]
    }
    set results
} -result {{1 1 1 0 1 1} {1 1 1 0 1 1} {1 1 1 0 1 1} {1 1 1 0 1 1}}

test layout-topology-missing {a missing topology file stops the generator with its path} -body {
    set folder [file join $base topology_missing]
    file mkdir $folder
    params_copy $folder {}
    lassign [generate $folder [file join $folder gds] -rd topology=[file join $folder none.txt]] code output
    concat [refused $code $output [file join $folder gds]] [regexp {topology file .*none.txt is missing} $output]
} -result {1 1 1 0 1}

test layout-topology-body {a pmos body off VDD in the topology stops the generator} -body {
    set folder [file join $base topology_body]
    file mkdir $folder
    params_copy $folder {}
    set topology [topology_copy $folder {"mos XMP1 sg13_hv_pmos mp1 VTOP PB VDD VDD" "mos XMP1 sg13_hv_pmos mp1 VTOP PB VDD VTOP"}]
    puts "  generating with XMP1's body on VTOP"
    lassign [generate $folder [file join $folder gds] -rd topology=$topology] code output
    concat [refused $code $output [file join $folder gds]] [regexp {puts XMP1's body on VTOP} $output]
} -result {1 1 1 0 1}

test layout-topology-unplaced {a topology device the layout cannot place stops the generator} -body {
    set results {}
    foreach {old new message} {
        "rppd XRB rppd rb VRB VSS VSS" "rppd XRB rppd rb VRB VSS VSS\nrppd XRX rppd rb VRB VSS VSS"
        {the layout cannot place XRX (rppd rppd)}
        "rppd XRF rppd rf RFOUT NF VSS" "mim XRF cap_cmim rf RFOUT NF"
        {the topology gives XRF as mim cap_cmim, but the layout draws rppd rppd}
        "fingers XM2 sg13_hv_nmos m2 RFOUT G2 X VSS" "fingers XM2 sg13_hv_nmos m2 RFOUT G2 X VSS\nmos XM3 sg13_hv_nmos m2 RFOUT G2 X VSS"
        {bocamp_cascode: the layout cannot place XM3 (mos sg13_hv_nmos)}
    } {
        set folder [file join $base topology_unplaced_[llength $results]]
        file mkdir $folder
        params_copy $folder {}
        set topology [topology_copy $folder [list $old $new]]
        puts "  generating with an added or changed line '[lindex [split $new \n] end]'"
        lassign [generate $folder [file join $folder gds] -rd topology=$topology] code output
        lappend results [concat [refused $code $output [file join $folder gds]] [expr {[string first $message $output] >= 0}]]
    }
    set results
} -result {{1 1 1 0 1} {1 1 1 0 1} {1 1 1 0 1}}

test layout-topology-no-clamp {the clamp follows the topology} -body {
    set folder [file join $base no_clamp]
    file mkdir $folder
    params_copy $folder {} {mc_w mc_l mc_ng}
    set topology [topology_copy $folder {
        "mos XMC1 sg13_lv_nmos mc VREP VREP NC VSS\n" ""
        "mos XMC2 sg13_lv_nmos mc NC NC VSS VSS\n" ""
    }]
    puts "  generating the driver without XMC1 and XMC2"
    lassign [generate $folder [file join $folder gds] -rd topology=$topology -rd cell=bocamp_driver] code output
    list $code [regexp {15 transistors and XRB placed} $output] [file exists [file join $folder gds bocamp_driver.gds]]
} -result {0 1 1}

test layout-opamp-topology {an op-amp topology unlike the drawing stops the generator} -body {
    set results {}
    foreach {old new message} {
        "mim XCC cap_cmim cc NZ N1\n" ""
        {bocamp_opamp: the topology has no XCC, which the layout draws}
        "mos XMB sg13_hv_pmos mi N1 INP TAIL VDD" "mos XMB sg13_hv_pmos mi N1 INP TAIL TAIL"
        {the topology gives XMB as mos sg13_hv_pmos on N1 INP TAIL TAIL, but the layout draws mos sg13_hv_pmos on N1 INP TAIL VDD}
        "mos XMO sg13_hv_nmos mo OUT N1 VSS VSS" "mos XMO sg13_hv_nmos mo OUT N1 VSS VSS\nmos XMQ sg13_hv_nmos mo OUT N1 VSS VSS"
        {bocamp_opamp: the layout cannot place XMQ (mos sg13_hv_nmos)}
    } {
        set folder [file join $base opamp_topology_[llength $results]]
        file mkdir $folder
        params_copy $folder {}
        set topology [topology_copy $folder [list $old $new]]
        puts "  generating the op-amp with '[lindex [split $old \n] 0]' changed"
        lassign [generate $folder [file join $folder gds] -rd topology=$topology -rd cell=bocamp_opamp] code output
        lappend results [concat [refused $code $output [file join $folder gds]] [expr {[string first $message $output] >= 0}]]
    }
    set results
} -result {{1 1 1 0 1} {1 1 1 0 1} {1 1 1 0 1}}

test layout-opamp-pair {a matched pair sized apart in the topology is refused} -body {
    set folder [file join $base opamp_pair]
    file mkdir $folder
    params_copy $folder {}
    set topology [topology_copy $folder {"mos XMLB sg13_hv_nmos ml N1 NA VSS VSS" "mos XMLB sg13_hv_nmos mo N1 NA VSS VSS"}]
    lassign [generate $folder [file join $folder gds] -rd topology=$topology -rd cell=bocamp_opamp] code output
    concat [refused $code $output [file join $folder gds]] \
        [regexp {draws XMLA and XMLB as a matched pair, but the topology sizes them apart \(ml, mo\)} $output]
} -result {1 1 1 0 1}

# XMT mirrors XMP's 1 mA by W/L, so a 300 um XMT takes 1.67 mA and VDD carries 2.67 mA on its 1.2 um bus.
test layout-opamp-supply-over {a tail current that overloads the VDD bus stops the op-amp} -body {
    set folder [file join $base opamp_supply_over]
    file mkdir $folder
    params_copy $folder {mt_w 300.0 mt_ng 60}
    puts "  generating the op-amp with XMT 300 um in 60 fingers"
    lassign [generate $folder [file join $folder gds] -rd cell=bocamp_opamp] code output
    concat [refused $code $output [file join $folder gds]] \
        [regexp {the VDD bus carries 2\.6667 mA, over its 2\.4000 mA rating} $output]
} -result {1 1 1 0 1}

test layout-opamp-supply-under {a tail current within the bus ratings builds} -body {
    set folder [file join $base opamp_supply_under]
    file mkdir $folder
    params_copy $folder {mt_w 240.0 mt_ng 48}
    puts "  generating the op-amp with XMT 240 um in 48 fingers"
    lassign [generate $folder [file join $folder gds] -rd cell=bocamp_opamp] code output
    list $code [file exists [file join $folder gds bocamp_opamp.gds]] [regexp {supply wiring at 2\.33 mA} $output]
} -result {0 1 1}

cleanupTests
