# Files, kit and simulator runs

# find the kit
proc ::bocsize::kit_root {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set; it must name the folder that holds $kit"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        fail "kit $kit not found under PDK_ROOT ($::env(PDK_ROOT))"
    }
    return $root
}

proc ::bocsize::spiceinit {} {
    set path [file join [kit_root] libs.tech ngspice .spiceinit]
    if {![file isfile $path] || ![file readable $path]} {
        fail "the kit has no readable $path, which loads its OSDI models into ngspice"
    }
    return $path
}

# kit version from its changelog
proc ::bocsize::kit_version {} {
    set changelog [file join [kit_root] CHANGELOG.md]
    if {![file readable $changelog]} {fail "the kit's CHANGELOG.md is missing, so its version cannot be named"}
    foreach line [split [read_file $changelog] \n] {
        if {[regexp {^##\s+\[([^\]]+)\](.*)$} $line -> name rest]} {
            return [string trim "$name$rest"]
        }
    }
    fail "no release heading in the kit's CHANGELOG.md"
}

# simulator and its kit set-up
proc ::bocsize::simulator_ready {} {
    if {[auto_execok ngspice] eq ""} {fail "ngspice is not on PATH"}
    if {[auto_execok setpriv] eq ""} {fail "setpriv (util-linux) is not on PATH; it stops ngspice when bocsize is stopped"}
    spiceinit
}

# check an output folder
proc ::bocsize::check_folder {path what {files {}}} {
    if {[string trim $path] eq ""} {fail "$what: the folder name is empty"}
    set path [file normalize $path]
    set probe $path
    while {![file exists $probe]} {
        set parent [file dirname $probe]
        if {$parent eq $probe} break
        set probe $parent
    }
    if {![file isdirectory $probe]} {
        fail "$what: '$probe' is a file, not a folder"
    }
    # try a file, since access() clears root for any folder
    set trial [file join $probe .bocsize-trial-[pid]]
    if {![file writable $probe] || [catch {close [open $trial w]}]} {
        fail "$what: folder '$probe' cannot be written"
    }
    file delete $trial
    foreach name $files {
        set target [file join $path $name]
        if {[file isdirectory $target]} {
            fail "$what: '$target' is a folder, so the file of that name cannot be written"
        }
        if {[file exists $target] && ![file writable $target]} {
            fail "$what: '$target' cannot be overwritten"
        }
    }
    return $path
}

# write by rename
proc ::bocsize::write_file {path content} {
    if {[file isdirectory $path]} {fail "'$path' is a folder, so the file of that name cannot be written"}
    file mkdir [file dirname $path]
    set temporary $path.part[pid]
    try {
        set channel [open $temporary w]
        puts -nonewline $channel $content
        close $channel
        file rename -force $temporary $path
    } on error {message options} {
        catch {close $channel}
        file delete -force $temporary
        fail "cannot write '$path': $message"
    }
    return $path
}

proc ::bocsize::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {fail "'$path' is missing or cannot be read"}
    set channel [open $path]
    set content [read $channel]
    close $channel
    return $content
}

# make a run folder
proc ::bocsize::run_folder {base name} {
    set folder [file join $base $name-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# run one ngspice deck
# setpriv asks the kernel to kill ngspice when bocsize dies, so that a stopped
# build leaves no simulator running on.
proc ::bocsize::ngspice {folder name deck} {
    variable kit
    simulator_ready
    file mkdir $folder
    set init [read_file [spiceinit]]
    write_file [file join $folder .spiceinit] "$init\nset num_threads=1\n"
    write_file [file join $folder $name.sp] $deck
    set saved {}
    foreach key {PDK OMP_NUM_THREADS} {
        if {[info exists ::env($key)]} {dict set saved $key $::env($key)}
    }
    set ::env(PDK) $kit
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    try {
        cd $folder
        set status [catch {exec setpriv --pdeathsig KILL ngspice -b $name.sp -o $name.log 2>@1} output]
    } finally {
        cd $here
        unset -nocomplain ::env(PDK) ::env(OMP_NUM_THREADS)
        dict for {key value} $saved {set ::env($key) $value}
    }
    set log ""
    set logpath [file join $folder $name.log]
    if {[file exists $logpath]} {set log [read_file $logpath]}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [string match "*could not find*" $line]} {
            fail "ngspice run $folder/$name.sp failed: [string trim $line]"
        }
    }
    if {$status} {
        fail "ngspice run $folder/$name.sp failed: [lindex [split $output \n] 0]"
    }
    return $log
}

# run decks side by side
# Each job is {label folder name deck ?files?}, with files a dict of names and
# texts. Each run is a tclsh of its own, which keeps ngspice to one thread.
proc ::bocsize::run_decks {jobs workers} {
    variable decks_queue $jobs
    variable decks_running 0
    variable decks_failures {}
    variable decks_finished 0
    variable decks_total [llength $jobs]
    if {![string is integer -strict $workers] || $workers < 1} {fail "run_decks: '$workers' is not a whole number of workers of at least 1"}
    while {[llength $decks_queue] > 0 || $decks_running > 0} {
        while {$decks_running < $workers && [llength $decks_queue] > 0} {
            deck_start [lindex $decks_queue 0]
            set decks_queue [lrange $decks_queue 1 end]
        }
        vwait ::bocsize::decks_running
    }
    if {[llength $decks_failures] > 0} {
        fail "[llength $decks_failures] runs failed:\n[join $decks_failures \n]"
    }
}

proc ::bocsize::deck_start {job} {
    variable decks_output
    variable decks_running
    variable library
    lassign $job label folder name deck files
    file delete -force $folder
    file mkdir $folder
    dict for {file text} $files {write_file [file join $folder $file] $text}

    # exit 1 on an error, which tclsh reading its script from stdin would not
    set run [join [list [list lappend auto_path [file dirname $library]] \
        {package require bocsize} [list ::bocsize::ngspice $folder $name $deck]] \n]
    set script [list if "\[catch [list $run] message\]" {puts stderr $message; exit 1}]
    set channel [open |[list [info nameofexecutable] << $script 2>@1] r]
    fconfigure $channel -blocking 0
    set decks_output($channel) ""
    fileevent $channel readable [list ::bocsize::deck_finish $channel $label [clock seconds]]
    incr decks_running
}

proc ::bocsize::deck_finish {channel label begun} {
    variable decks_output
    variable decks_failures
    variable decks_finished
    variable decks_total
    variable decks_running
    append decks_output($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend decks_failures "$label: [string trim $decks_output($channel)]"
    }
    unset decks_output($channel)
    incr decks_finished
    say [format "  %d of %d done: %s (%d s)" $decks_finished $decks_total $label [expr {[clock seconds] - $begun}]]
    incr decks_running -1
}
