# Floating rppd bodies
source [file join [file dirname [info script]] common.tcl]
source [file join $::root benches bodies.tcl]

set ::cases [file join $::tests cases bodies]
set ::script [file join $::root benches bodies.tcl]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# capacitors as sorted pairs
proc capacitor_list {lines} {
    set capacitors {}
    foreach line $lines {
        lassign [regexp -all -inline {\S+} $line] name node1 node2 value
        set nodes [lsort [list [string tolower $node1] [string tolower $node2]]]
        lappend capacitors [list {*}$nodes [format %.6g $value]]
    }
    lsort $capacitors
}

# new and kept lines
proc move_case {name} {
    set moved [::bodies::move [file join $::cases $name.spice]]
    set new {}
    set kept {}
    foreach line [split [dict get $moved text] \n] {
        if {[regexp {^Cw[0-9]+_[0-9]+ } $line]} {lappend new $line} else {lappend kept $line}
    }
    puts "  $name: [llength $new] capacitors written, [llength $kept] lines kept"
    return [list $moved $new $kept]
}

# read a case's lines
proc input_lines {name} {
    split [::bocsize::read_file [file join $::cases $name.spice]] \n
}

# read one resistor's summary
proc summary_of {moved key} {
    set summary [lindex [dict values [dict get $moved summary]] 0]
    set entry [dict get $summary $key]
    list [dict get $entry body] [dict get $entry count] [format %.6g [expr {[dict get $entry total] * 1e15}]] [format %.6g [expr {[dict get $entry terminal] * 1e15}]]
}

# run as signoff does
proc run_script {name netlist} {
    set folder [scratch bodies/$name]
    set errors [file join $folder stderr.txt]
    set saved [array get ::env]
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) $netlist
    set here [pwd]
    cd $::root
    set status [catch {exec [info nameofexecutable] $::script 2> $errors} output options]
    cd $here
    foreach key {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {unset -nocomplain ::env($key)}
    array set ::env $saved
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {error "the script did not run: $output"}
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set message [string trim [::bocsize::read_file $errors]]
    puts "  $name: exit $code, [expr {$message eq {} ? {no message} : $message}]"
    return [list $code $output $message]
}

# run on a case
proc case_script {name} {run_script $name [file join $::cases $name.spice]}

# expected splits of pair.spice
set ::pair_expected [lsort {
    {a__p1 vss 2e-15} {b__p0 vss 2e-15}
    {a__p1 b__p0 5e-16}
    {a__p1 n__p7 1.5e-15} {b__p0 n__p7 1.5e-15}
    {a__p1 b__p9 1e-16} {b__p0 b__p9 1e-16}
    {c__p2 vss 3e-15} {d vss 3e-15}
    {c__p2 d 2.5e-16}
    {c__p2 n__p8 3.5e-17} {d n__p8 3.5e-17}
    {b__p0 c__p2 2e-17} {b__p0 d 2e-17}
    {c__p2 d__p6 6e-17} {d d__p6 6e-17}
    {a__p1 c__p2 2e-16} {a__p1 d 2e-16} {b__p0 c__p2 2e-16} {b__p0 d 2e-16}
}]

# rewrite the pair
test bodies-pair-capacitors {each body capacitor splits half to each head, a head's own half dropped} -body {
    lassign [move_case pair] moved new kept
    set capacitors [capacitor_list $new]
    foreach capacitor $capacitors {puts "    [join $capacitor { }]"}
    expr {$capacitors eq $::pair_expected}
} -result 1

test bodies-pair-pairing {each body goes to the rppd whose heads it reaches} -body {
    lassign [move_case pair] moved
    lsort -stride 2 [dict get $moved assignment pair]
} -result {net_1 x1 net_2 x2}

test bodies-pair-summary {the count and capacitance moved for each resistor} -body {
    lassign [move_case pair] moved
    list [summary_of $moved x1] [summary_of $moved x2]
} -result {{net_1 5 9 4} {net_2 6 7.53 6}}

test bodies-pair-kept {every other line stays, in its order, and the bodies are gone} -body {
    lassign [move_case pair] moved new kept
    set expected [lsearch -all -inline -not -regexp [input_lines pair] {^(Cw([1-9]|11)|Rfloat[01]) }]
    list [expr {$kept eq $expected}] [regexp -nocase {net_[12]} [dict get $moved text]]
} -result {1 0}

test bodies-own-head {a capacitor to a head becomes half its value between the heads} -body {
    lassign [move_case pair] moved new
    lmap line [lsearch -all -inline -regexp $new {^Cw[26]_}] {capacitor_list [list $line]}
} -result {{{a__p1 b__p0 5e-16}} {{c__p2 d 2.5e-16}}}

test bodies-reversed {lines and ends in the other order give the same capacitors} -body {
    lassign [move_case pair_reversed] moved new
    list [expr {[capacitor_list $new] eq $::pair_expected}] [lsort -stride 2 [dict get $moved assignment pair]]
} -result {1 {net_1 x1 net_2 x2}}

# pair by elimination
test bodies-resolved {a body beside both rppd takes the one the other body does not need} -body {
    lassign [move_case resolved] moved new
    set lines [::bodies::describe $moved]
    foreach line $lines {puts "    $line"}
    list [dict get $moved assignment resolved] [capacitor_list [lsearch -all -inline -regexp $new {^Cw[45]_}]] {*}$lines
} -result {{net_2 x2 net_1 x1} {{a c__p1 5e-18} {a d__p1 5e-18} {b c__p1 5e-18} {b d__p1 5e-18}} {resolved: X1 (heads A, B) takes net_1: 5 capacitors, 4.42 fF moved, 4 fF of it to VSS, the net of its body terminal} {resolved: net_1 also reaches the heads of X2, which net_2 takes as the only rppd left to it} {resolved: X2 (heads C, D) takes net_2: 3 capacitors, 1 fF moved, 0.8 fF of it to VSS, the net of its body terminal}}

# refused cases
test bodies-no-match {a floating net that reaches one head only fails} -body {
    lassign [case_script no_match] code output message
    list $code [string match "*line 10: floating net net_1 matches no rppd; it couples to a, vss,*" $message] [regexp {_db = } $output]
} -result {1 1 0}

test bodies-two-match {a floating net left with two rppd fails} -body {
    lassign [case_script two_match] code output message
    list $code [string match "*line 15: floating net net_1 matches more than one rppd (X1, X2)*" $message]
} -result {1 1}

test bodies-shared {two floating nets that need the same rppd fail} -body {
    lassign [case_script shared] code output message
    list $code [string match "*line 3: rppd X1 would take two floating nets, net_1 and net_2" $message]
} -result {1 1}

test bodies-no-rfloat {a netlist with no Rfloat line fails} -body {
    lassign [case_script no_rfloat] code output message
    list $code [string match "*no_rfloat.spice holds no Rfloat line*" $message]
} -result {1 1}

test bodies-garbled-capacitor {a body capacitor with a broken value fails} -body {
    lassign [case_script garbled_capacitor] code output message
    list $code [string match "*garbled_capacitor.spice line 5: '2e-1.6' is not a positive capacitance*" $message]
} -result {1 1}

test bodies-garbled-rfloat {an Rfloat line with no value fails} -body {
    lassign [case_script garbled_rfloat] code output message
    list $code [string match "*garbled_rfloat.spice line 7: cannot read 'Rfloat0 net_1 0'*" $message]
} -result {1 1}

test bodies-device {a floating net on a device line fails} -body {
    lassign [case_script device] code output message
    list $code [string match "*device.spice line 4: floating net net_1 is on 'X2 A net_1 VSS VSS sg13_lv_nmos*', which is not a capacitor*" $message]
} -result {1 1}

test bodies-missing-netlist {a missing netlist fails} -body {
    set path [file join $::root build test bodies none.spice]
    lassign [run_script missing $path] code output message
    list $code [string match "*'$path' is missing or cannot be read*" $message]
} -result {1 1}

test bodies-no-environment {a run outside signoff fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach key [array names ::env SIGNOFF_*] {unset ::env($key)}
    set status [catch {exec [info nameofexecutable] $::script 2>@1} output]
    array set ::env $saved
    regsub {\n?child process exited abnormally$} $output {} output
    puts "  no_environment: $output"
    list $status [string match "*SIGNOFF_CORNER is not set*" $output]
} -result {1 1}

# head before and after
# With B, N and VSS grounded, the body hangs from A through C2 and to ground
# through C1 + C3 + C4, so A sees C2 (C1 + C3 + C4) / (C1 + C2 + C3 + C4) =
# 0.9 fF. After the move A sees (C1 + C2 + C3 + C4) / 2 = 5 fF. The rppd's own
# capacitance is the same in both runs and drops out of the change.
test bodies-head-ngspice {the capacitance from a head to ground changes by the closed-form amount} -constraints {
    ngspice
} -body {
    set folder [scratch bodies/head]
    lassign {4e-15 1e-15 3e-15 2e-15} c1 c2 c3 c4
    set total [expr {$c1 + $c2 + $c3 + $c4}]
    set before [expr {$c2 * ($total - $c2) / $total}]
    set after [expr {$total / 2}]
    set expected [expr {($after - $before) * 1e15}]

    set source [file join $::cases head.spice]
    set moved [::bodies::move $source]
    set netlist [file join $folder moved.spice]
    ::bocsize::write_file $netlist [dict get $moved text]
    set lines [join {
        {VA a 0 dc 0 ac 1}
        {VB b 0 0}
        {X0 a b 0 0 head}
        {.control}
        {ac lin 1 1e9 1e9}
        {let c_head_ff = -imag(i(va)) / (2 * pi * 1e9) * 1e15}
        {print c_head_ff}
        {.endc}
        {.end}
    } \n]
    set header [file join $folder header.spice]
    ::bocsize::write_file $header "* resistor models\n.lib cornerRES.lib res_typ\n"
    set runs [dict create \
        unmodified [list [file join $folder unmodified] [::bodies::deck "head, unmodified" $header {} $source $lines]] \
        moved [list [file join $folder moved] [::bodies::deck "head, moved" $header {} $netlist $lines]]]
    set results [::bodies::simulate $runs c_head_ff]
    set first [dict get $results unmodified c_head_ff]
    set second [dict get $results moved c_head_ff]
    set change [expr {$second - $first}]
    puts [format "  head: %.5f fF before, %.5f fF after, change %.5f fF against %.5f fF" $first $second $change $expected]
    expr {abs($change - $expected) < 0.005}
} -result 1

test bodies-ngspice-error {an ngspice error fails the run} -constraints {
    ngspice
} -body {
    set folder [scratch bodies/error]
    set header [file join $folder header.spice]
    ::bocsize::write_file $header "* no models\n"
    set lines "VA a 0 dc 0 ac 1\nX0 a 0 0 0 head\n.control\nac lin 1 1e9 1e9\nprint v(a)\n.endc\n.end"
    set runs [dict create broken [list [file join $folder broken] [::bodies::deck "head without models" $header {} [file join $::cases head.spice] $lines]]]
    set status [catch {::bodies::simulate $runs c_head_ff} message]
    puts "  error: $message"
    list $status [string match "ngspice failed in *broken: ngspice error in *run.log: Error: unknown subckt*" $message]
} -result {1 1}

test bodies-missing-figure {a figure the log lacks fails the run} -constraints {
    ngspice
} -body {
    set folder [scratch bodies/missing_figure]
    set header [file join $folder header.spice]
    ::bocsize::write_file $header "* resistor models\n.lib cornerRES.lib res_typ\n"
    set lines "VA a 0 dc 0 ac 1\nVB b 0 0\nX0 a b 0 0 head\n.control\nac lin 1 1e9 1e9\nlet c_other = 1\nprint c_other\n.endc\n.end"
    set runs [dict create quiet [list [file join $folder quiet] [::bodies::deck "head, no figure" $header {} [file join $::cases head.spice] $lines]]]
    set status [catch {::bodies::simulate $runs c_head_ff} message]
    puts "  missing_figure: $message"
    list $status [string match "*run.log holds no c_head_ff" $message]
} -result {1 1}

cleanupTests
