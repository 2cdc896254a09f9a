# Command line
source [file join [file dirname [info script]] common.tcl]

# list files recursively
proc snapshot {folder} {
    set result {}
    foreach path [glob -nocomplain -directory $folder * .*] {
        if {[file tail $path] in {. ..}} continue
        if {[file isdirectory $path] && [file type $path] ne "link"} {
            dict set result $path/ folder
            set result [dict merge $result [snapshot $path]]
        } else {
            dict set result $path [list [file size $path] [file mtime $path]]
        }
    }
    return $result
}

proc changes {before after} {
    set changed {}
    foreach path [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $path]} {
            lappend changed "new [file tail $path]"
        } elseif {![dict exists $after $path]} {
            lappend changed "gone [file tail $path]"
        } elseif {[dict get $before $path] ne [dict get $after $path]} {
            lappend changed "changed [file tail $path]"
        }
    }
    return $changed
}

# run one refused case
proc case {name setup arguments expected pattern {environment {}}} {
    set folder [scratch cli_$name]
    set here [pwd]
    cd $folder
    try {
        eval $setup
        set before [snapshot $folder]
        set saved {}
        foreach {key value} $environment {
            if {[info exists ::env($key)]} {dict set saved $key $::env($key)}
            if {$value eq "UNSET"} {unset -nocomplain ::env($key)} else {set ::env($key) $value}
        }
        set status [catch {exec [info nameofexecutable] [file join $::root bin bocsize] {*}$arguments 2>@1} output]
        set code [expr {$status ? [lindex $::errorCode 2] : 0}]
        foreach {key value} $environment {unset -nocomplain ::env($key)}
        dict for {key value} $saved {set ::env($key) $value}
        set output [string trim [string map {"child process exited abnormally" ""} $output]]
        puts "  [lindex [split $output \n] 0]"
        set trace [expr {[string first "while executing" $output] >= 0 || [string first "invoked from within" $output] >= 0}]
        list $code [string match $pattern $output] $trace [changes $before [snapshot $folder]]
    } finally {
        cd $here
    }
}

set good {-cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 25m}

# fake kit without .spiceinit
set fake [scratch cli_fake_kit]
file mkdir [file join $fake ihp-sg13g2 libs.tech ngspice]
file copy [file join $::env(PDK_ROOT) ihp-sg13g2 CHANGELOG.md] [file join $fake ihp-sg13g2 CHANGELOG.md]

# unwritable even for root
proc unwritable {folder} {
    file mkdir $folder
    if {[catch {exec chattr +i $folder 2>@1}]} {return /sys}
    return $folder
}
proc writable_again {folder} {
    catch {exec chattr -i $folder 2>@1}
}

# refused inputs
foreach {name setup arguments code pattern environment} [list \
    out-is-file {close [open views w]} \
        [concat driver $good -out views] 1 {*-out: '*views' is a file, not a folder*} {} \
    out-below-file {close [open plain w]} \
        [concat driver $good -out plain/views] 1 {*-out: '*plain' is a file, not a folder*} {} \
    out-empty {} \
        [concat driver $good [list -out ""]] 1 {*-out: the value is empty*} {} \
    out-netlist-folder {file mkdir views/bocamp_driver.spice} \
        [concat driver $good -out views] 1 {*-out: '*views/bocamp_driver.spice' is a folder*} {} \
    kit-no-spiceinit {} \
        {lut build -dev sg13_lv_nmos -corners mos_tt} 1 {*.spiceinit*} [list PDK_ROOT $fake] \
    driver-no-spiceinit {} \
        [concat driver $good -out views] 1 {*.spiceinit*} [list PDK_ROOT $fake] \
    repeated {} \
        {driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 25m -vdd 3.3} 1 {*-vdd is given twice*} {} \
    repeated-lut {} \
        {lut build -dev sg13_lv_nmos -dev sg13_hv_nmos} 1 {*-dev is given twice*} {} \
    last-value-missing {} \
        {driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd} 1 {*-idd needs a value (A)*} {} \
    value-is-option {} \
        {driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd -idd 25m} 1 {*-vdd needs a value (V), but the next word is the option '-idd'*} {} \
    amperes {} \
        {driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 25} 1 {*-idd: 25 A is outside 1 mA to 100 mA; give A with a SPICE suffix, as in 25m*} {} \
    budget-small {} \
        {driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 5m} 1 {*-idd: 5.00 mA leaves*} {} \
    hot {} \
        {lut build -dev sg13_lv_nmos -corners mos_tt@1e9} 1 {*-corners: 'mos_tt@1e9': 1e+09 C is outside the models' -40 to 125 C*} {} \
    cold {} \
        {lut build -dev sg13_lv_nmos -corners mos_tt@-300} 1 {*-corners: 'mos_tt@-300': -300 C is outside*} {} \
    just-too-hot {} \
        {lut build -dev sg13_lv_nmos -corners mos_tt@125.1} 1 {*-corners: 'mos_tt@125.1': 125.1 C is outside*} {} \
    just-too-cold {} \
        {lut build -dev sg13_lv_nmos -corners mos_ff@-40.1} 1 {*-corners: 'mos_ff@-40.1': -40.1 C is outside*} {} \
    garbled-temp {} \
        {lut build -dev sg13_lv_nmos -corners mos_ss@hot} 1 {*-corners: temperature of 'mos_ss@hot': 'hot' is not a number of degrees C*} {} \
    suffixed-temp {} \
        {lut paths -dev sg13_hv_nmos -corners mos_tt@27m} 1 {*-corners: temperature of 'mos_tt@27m': '27m' is not a number of degrees C (a temperature takes no suffix)*} {} \
    suffixed-temp-build {} \
        {lut build -dev sg13_lv_nmos -corners mos_ss@-40k} 1 {*-corners: temperature of 'mos_ss@-40k': '-40k' is not a number*} {} \
    repeated-corner {} \
        {lut build -dev sg13_lv_nmos -corners {mos_tt mos_tt@27}} 1 {*-corners: 'mos_tt@27' names the table mos_tt_27 a second time*} {} \
    empty-corners {} \
        [list lut build -dev sg13_lv_nmos -corners "{}"] 1 {*-corners: expected a list of one or more words*} {} \
    unknown-section {} \
        {lut build -dev sg13_lv_nmos -corners mos_xx} 1 {*-corners: unknown model section 'mos_xx'*} {} \
    section-no-temp {} \
        {lut build -dev sg13_lv_nmos -corners mos_sf} 1 {*-corners: no specification corner uses 'mos_sf'*} {} \
    unclosed-brace {} \
        [list lut build -dev sg13_lv_nmos -corners "\{mos_tt" mos_ss] 1 {*is not closed*} {} \
    lut-unknown-device {} \
        {lut build -dev nokit_nmos} 1 {*-dev: 'nokit_nmos' is not one of*} {} \
    lut-no-device {} \
        {lut build -corners mos_tt} 1 {*-dev is required*} {} \
    lut-no-subcommand {} \
        {lut -dev sg13_lv_nmos} 1 {*unknown subcommand '-dev' (known: build, paths)*} {} \
    lut-empty {} \
        {lut} 1 {*expected the subcommand 'build' or 'paths'*} {} \
    lut-no-kit {} \
        {lut build -dev sg13_lv_nmos -corners mos_tt} 1 {*PDK_ROOT is not set*} {PDK_ROOT UNSET} \
    lut-folder-is-file {close [open build w]} \
        {lut build -dev sg13_lv_nmos -corners mos_tt} 1 {*table folder: '*build' is a file, not a folder*} {} \
    cs-unknown {} \
        {driver -cs nokit_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 25m} 1 {*-cs: 'nokit_nmos' is not one of sg13_lv_nmos*} {} \
    cs-role {} \
        {driver -cs sg13_hv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 25m} 1 {*-cs: 'sg13_hv_nmos' is not one of sg13_lv_nmos*} {} \
    garbled-number {} \
        {driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 25x} 1 {*-idd: '25x' is not a number*} {} \
    huge-number {} \
        {driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 1e999} 1 {*-idd: '1e999' is out of range*} {} \
    vdd-missing {} \
        {driver -cs sg13_lv_nmos -cg sg13_hv_nmos -idd 25m} 1 {*-vdd is required (V)*} {} \
    vdd-high {} \
        {driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.61 -idd 25m} 1 {*-vdd: 3.61 V is outside 2.5 V to 3.6 V*} {} \
    vdd-low {} \
        {driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 2.49 -idd 25m} 1 {*-vdd: 2.49 V is outside 2.5 V to 3.6 V*} {} \
    idd-low {} \
        {driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 0.99m} 1 {*-idd: 990 uA is outside 1 mA to 100 mA*} {} \
    idd-high {} \
        {driver -cs sg13_lv_nmos -cg sg13_hv_nmos -vdd 3.3 -idd 101m} 1 {*-idd: 101 mA is outside 1 mA to 100 mA*} {} \
    unknown-option {} \
        [concat driver $good -foo 1] 1 {*unknown option '-foo'*} {} \
    loose-word {} \
        {driver sg13_lv_nmos} 1 {*'sg13_lv_nmos' is not an option*} {} \
    no-pdk {} \
        [concat driver $good -out views] 1 {*PDK_ROOT is not set*} {PDK_ROOT UNSET} \
    no-kit {} \
        [concat driver $good -out views] 1 {*kit ihp-sg13g2 not found*} [list PDK_ROOT [file join $::root build test nokit]] \
    views-missing {} \
        {driver -views nowhere} 1 {*params file */nowhere/bocamp_cascode.params.tcl is missing*} {} \
    views-extra {} \
        {driver -views cells -vdd 3.3} 1 {*unknown option '-vdd'*} {} \
    unknown-command {} \
        {frobnicate} 1 {*unknown command 'frobnicate'*} {} \
    unbuilt-command {} \
        {tmodel -L1 0.45n} 1 {*bocsize tmodel: the command is not built yet*} {} \
] {
    test cli-$name "bocsize [string range [join $arguments { }] 0 60] fails naming its cause" -body {
        case $name $setup $arguments $code $pattern $environment
    } -result [list $code 1 0 {}]
}

# params with one value changed
proc params_folder {folder cell name value} {
    foreach file {bocamp_cascode.params.tcl bocamp_driver.params.tcl bocamp_opamp.params.tcl} {
        file copy -force [file join $::root cells $file] [file join $folder $file]
    }
    set path [file join $folder $cell.params.tcl]
    set text [::bocsize::read_file $path]
    if {![regsub -line "^set $name .*$" $text "set $name $value" text]} {error "$cell has no $name"}
    ::bocsize::write_file $path $text
}

# whole and broken counts
foreach {name command cell key value code} {
    m2-half      driver bocamp_cascode m2_ng    0.5   1
    cc-half      opamp  bocamp_opamp   cc_count 0.5   1
    cbo-half     driver bocamp_driver  cbo_count 0.5  1
    mo-half      opamp  bocamp_opamp   mo_ng    0.5   1
    m2-fraction  driver bocamp_cascode m2_ng    160.9 1
    m2-whole     driver bocamp_cascode m2_ng    161   0
    cc-whole     opamp  bocamp_opamp   cc_count 2     0
} {
    set pattern [expr {$code ? "*params file */views/$cell.params.tcl: '$key' must be a whole number of at least 1, got '$value'*" : "*rewritten from its params*"}]
    test cli-views-count-$name "$command -views with $key $value [expr {$code ? {is refused naming the file, key and value} : {passes}}]" -body {
        set result [case views_count_$name "file mkdir views\nparams_folder views $cell $key $value" [list $command -views views] $code $pattern]
        if {$code == 0} {lset result end {}}
        set result
    } -result [list $code 1 0 {}]
}

# blocked view name
test cli-views-folder-in-the-way {a symbol name taken by a folder leaves every view as it was} -body {
    case views_blocked {
        file mkdir views
        foreach file {bocamp_cascode bocamp_driver} {
            file copy [file join $::root cells $file.params.tcl] views
            file copy [file join $::root cells $file.spice] views
        }
        file copy [file join $::root cells bocamp_cascode.sym] views
        file mkdir views/bocamp_driver.sym
    } {driver -views views} 1 {*-views: '*views/bocamp_driver.sym' is a folder*}
} -result {1 1 0 {}}

# params that run code
foreach {name text pattern} {
    endless  {while 1 {}}            {*views/bocamp_cascode.params.tcl cannot be read: invalid command name "while", and a params file holds only set lines*}
    command  {set m1_w [expr 3]}     {*views/bocamp_cascode.params.tcl cannot be read: invalid command name "expr"*}
} {
    test cli-views-params-$name "a params file with '$text' is refused" -body {
        case views_params_$name [list apply {{text} {
            file mkdir views
            foreach file {bocamp_cascode bocamp_driver} {file copy [file join $::root cells $file.params.tcl] views}
            set channel [open views/bocamp_cascode.params.tcl a]
            puts $channel $text
            close $channel
        }} $text] {driver -views views} 1 $pattern
    } -result {1 1 0 {}}
}

# default output folder
test cli-default-out {without -out the views go to build/cells, checked before any run} -body {
    case default_out {file mkdir build/cells/bocamp_driver.spice} [concat driver $good] 1 {*-out: '*/cli_default_out/build/cells/bocamp_driver.spice' is a folder*}
} -result {1 1 0 {}}

# garbled grid lines
foreach {name line} {
    zero-step   {# grid vds 0 3.3 0}
    letter-step {# grid vgs 0 3.3 x}
    no-span     {# grid vsb 1.2 1.2 0.2}
    uneven-step {# grid vds 0 1.5 0.07}
    short       {# grid vds 0 1.5}
} {
    test cli-table-grid-$name "a table whose grid line reads '$line' is refused with exit 1" -body {
        case table_grid_$name [list apply {{line} {
            set path [file join $::root build lut sg13_lv_nmos mos_tt_27.tsv]
            set channel [open $path]
            set header {}
            while {[gets $channel row] >= 0 && [string index $row 0] eq "#"} {lappend header $row}
            close $channel
            set axis [lindex $line 2]
            set index [lsearch -glob $header "# grid $axis *"]
            lset header $index $line
            file mkdir build/lut/sg13_lv_nmos
            ::bocsize::write_file build/lut/sg13_lv_nmos/mos_tt_27.tsv "[join $header \n]\n"
        }} $line] [concat driver $::good] 1 "*build/lut/sg13_lv_nmos/mos_tt_27.tsv line * '$line'*"
    } -result {1 1 0 {}}
}

# an unwritable output folder
test cli-out-unwritable {an output folder that cannot be written is named before any run} -body {
    set folder [unwritable [file join [scratch cli_unwritable] locked]]
    try {
        case unwritable_run {} [concat driver $good -out [file join $folder views]] 1 {*-out: folder '*' cannot be written*}
    } finally {
        writable_again $folder
    }
} -result {1 1 0 {}}

# help and usage
foreach {name arguments code pattern} {
    usage       {}                       2 {usage: bocsize COMMAND*tmodel*(not built yet)*}
    help        {--help}                 0 {usage: bocsize COMMAND*}
    driver-h    {driver -h}              0 {usage: bocsize driver*-vdd V *2.5 V to 3.6 V*-idd A*1 mA to 100 mA*-out FOLDER*(default: build/cells)*-views FOLDER*Tables are read from build/lut*}
    opamp-h     {opamp -h}               0 {usage: bocsize opamp*-pm DEG*45 deg to 80 deg*-out FOLDER*(default: build/cells)*-views FOLDER*folded_cascode is refused*tables are read from*build/lut*}
    driver-help {driver --help}          0 {usage: bocsize driver*}
    driver-late {driver -vdd 3.3 --help} 0 {usage: bocsize driver*}
    lut-h       {lut -h}                 0 {usage: bocsize lut build*-corners LIST*(default: mos_tt@27 mos_ss@85 mos_ff@-40)*-40 to 125 C*}
    lut-build-h {lut build -h}           0 {usage: bocsize lut build*}
} {
    test cli-$name "bocsize [join $arguments { }] prints its usage" -body {
        case $name {} $arguments $code $pattern
    } -result [list $code 1 0 {}]
}

# table paths for make
test cli-lut-paths {lut paths names the tables of the specification corners} -body {
    set folder [scratch cli_paths]
    lassign [bocsize_cli $folder lut paths -dev sg13_hv_nmos] status output
    list $status [split $output \n] [glob -nocomplain -directory $folder *]
} -result {0 {build/lut/sg13_hv_nmos/mos_tt_27.tsv build/lut/sg13_hv_nmos/mos_ss_85.tsv build/lut/sg13_hv_nmos/mos_ff_-40.tsv} {}}

# numbers
test cli-number-suffix {SPICE suffixes are read} -body {
    lmap text {25m 0.45n 1meg 3.3 10k} {format %.4g [::bocsize::number $text]}
} -result {0.025 4.5e-10 1e+06 3.3 1e+04}

test cli-garbled-number {a garbled number is refused} -body {
    ::bocsize::number 25x -idd
} -returnCodes error -result {-idd: '25x' is not a number}

test cli-rejoin-braces {a brace list split by the shell is joined again} -body {
    ::bocsize::rejoin [list -corners "\{mos_tt" mos_ss "mos_ff\}" -dev sg13_lv_nmos]
} -result {-corners {mos_tt mos_ss mos_ff} -dev sg13_lv_nmos}

test cli-rejoin-unclosed {an unclosed brace is refused} -body {
    ::bocsize::rejoin [list -zg "\{2.767" -11.126]
} -returnCodes error -match glob -result {*is not closed*}

test cli-kit-version {the kit version comes from its changelog} -body {
    ::bocsize::kit_version
} -match regexp -result {^[A-Za-z0-9.]+}

# a stopped table build
# The build is stopped once ngspice is running, by the process id, as a user
# would with kill. The old table must stay, and no ngspice may run on.
proc ngspice_in {folder} {
    set found {}
    foreach entry [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[catch {file readlink $entry/cwd} cwd] || ![string match $folder/build/lut/* $cwd]} continue
        if {[catch {::bocsize::read_file $entry/comm} name] || [string trim $name] ne "ngspice"} continue
        lappend found [file tail $entry]
    }
    return $found
}

test cli-stopped-build {a killed lut build leaves the old table and no ngspice running} -body {
    set folder [scratch cli_stopped]
    set table [file join $folder build lut sg13_lv_nmos mos_ss_85.tsv]
    ::bocsize::write_file $table "old table\n"
    set here [pwd]
    cd $folder
    set pid [exec [info nameofexecutable] [file join $::root bin bocsize] lut build -dev sg13_lv_nmos -corners mos_ss > build.out 2>@1 &]
    cd $here

    # wait for ngspice
    set running {}
    for {set poll 0} {$poll < 600 && $running eq ""} {incr poll} {
        after 100
        set running [ngspice_in $folder]
    }
    exec kill $pid
    set left {}
    for {set poll 0} {$poll < 100} {incr poll} {
        after 100
        set left [ngspice_in $folder]
        if {$left eq ""} break
    }
    puts "  ngspice [join $running] stopped with the build: [expr {$left eq {}}]"
    list [expr {$running ne ""}] $left [::bocsize::read_file $table] \
        [llength [glob -nocomplain -directory [file dirname $table] *.part*]]
} -result [list 1 {} "old table\n" 0]

cleanupTests
