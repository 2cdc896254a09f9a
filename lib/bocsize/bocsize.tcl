# bocsize package core

package require Tcl 8.6
package provide bocsize 0.1

namespace eval ::bocsize {
    variable library [file dirname [file normalize [info script]]]
    variable kit ihp-sg13g2
    variable commands {lut tmodel interstage opamp driver}

    # specification corners: model section, temperature, supply, passives
    variable corners {
        tt        {mos mos_tt temp 27  vdd 3.3   res res_typ cap cap_typ}
        slow_hot  {mos mos_ss temp 85  vdd 3.135 res res_wcs cap cap_wcs}
        fast_cold {mos mos_ff temp -40 vdd 3.465 res res_bcs cap cap_bcs}
    }

    # devices that the tables know, with their corner library
    variable devices {
        sg13_lv_nmos {library cornerMOSlv.lib type n}
        sg13_lv_pmos {library cornerMOSlv.lib type p}
        sg13_hv_nmos {library cornerMOShv.lib type n}
        sg13_hv_pmos {library cornerMOShv.lib type p}
    }
}

foreach part {lut sizing writer driver} {
    set path [file join $::bocsize::library $part.tcl]
    if {[file exists $path]} {source $path}
}

# errors the user can act on
proc ::bocsize::fail {message} {
    return -code error -errorcode {BOCSIZE USER} $message
}

proc ::bocsize::say {message} {
    puts stdout $message
    flush stdout
}

# read a SPICE-style number: 25m, 0.45n, 3.3, 10k, 1meg
proc ::bocsize::number {text {what value}} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set text [string trim $text]
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(f|p|n|u|m|k|meg|g|t)?$} $text -> mantissa suffix]} {
        fail "$what: '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

# parse -option value pairs against a spec of {name {kind default}}
# kinds: number, numbers, word, words, positive
proc ::bocsize::options {command spec arguments} {
    set result {}
    dict for {name rule} $spec {
        lassign $rule kind default
        if {$default ne "REQUIRED"} {dict set result $name $default}
    }
    set arguments [rejoin $arguments]
    if {[llength $arguments] % 2} {
        fail "$command: options come in pairs, got '[join $arguments { }]'"
    }
    foreach {option value} $arguments {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $spec $name]} {
            fail "$command: unknown option '$option' (known: -[join [dict keys $spec] { -}])"
        }
        set kind [lindex [dict get $spec $name] 0]
        switch -- $kind {
            number   {set value [number $value "$command -$name"]}
            positive {
                set value [number $value "$command -$name"]
                if {$value <= 0} {fail "$command -$name: must be above zero, got '$value'"}
            }
            numbers  {
                if {[catch {llength $value}] || [llength $value] == 0} {
                    fail "$command -$name: expected a list of numbers, got '$value'"
                }
                set value [lmap item $value {number $item "$command -$name"}]
            }
            words {
                if {[catch {llength $value}] || [llength $value] == 0} {
                    fail "$command -$name: expected a list, got '$value'"
                }
            }
        }
        dict set result $name $value
    }
    dict for {name rule} $spec {
        if {[lindex $rule 1] eq "REQUIRED" && ![dict exists $result $name]} {
            fail "$command: option -$name is required"
        }
    }
    return $result
}

# a shell splits {mos_tt mos_ss} into words, so join them back into one value
proc ::bocsize::rejoin {words} {
    set result {}
    set open ""
    foreach word $words {
        if {$open ne ""} {
            append open " $word"
            if {[string index $word end] eq "\}"} {
                lappend result [string range $open 1 end-1]
                set open ""
            }
        } elseif {[string index $word 0] eq "\{" && [string index $word end] ne "\}"} {
            set open $word
        } elseif {[string index $word 0] eq "\{" && [string index $word end] eq "\}" && [string length $word] > 1} {
            lappend result [string range $word 1 end-1]
        } else {
            lappend result $word
        }
    }
    if {$open ne ""} {fail "an option value opened with '\{' is not closed: $open"}
    return $result
}

proc ::bocsize::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        fail "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc ::bocsize::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        fail "unknown device '$name' (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}

# kit folders, checked before any run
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

# the kit has no version file, so its changelog's first release heading names it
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

# write through a temporary name so that no half-written file is left
proc ::bocsize::write_file {path content} {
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
        return -options $options $message
    }
    return $path
}

proc ::bocsize::read_file {path} {
    set channel [open $path]
    set content [read $channel]
    close $channel
    return $content
}

# run one ngspice deck in its own folder, one thread
proc ::bocsize::ngspice {folder name deck} {
    variable kit
    set root [kit_root]
    if {[auto_execok ngspice] eq ""} {fail "ngspice is not on PATH"}
    file mkdir $folder
    set init [read_file [file join $root libs.tech ngspice .spiceinit]]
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
        set status [catch {exec ngspice -b $name.sp -o $name.log 2>@1} output]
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

proc ::bocsize::usage {} {
    return "usage: bocsize COMMAND ?-option value ...?
commands:
  lut build -dev DEVICE -corners {mos_tt mos_ss mos_ff}
  tmodel -L1 H -L2 H -k K -Q Q -C1 F -C2 F -f {HZ ...}
  interstage -zg {RE IM} -L1 H -C1 F
  opamp -topology two_stage|folded_cascode -load gatebias -pm DEG
  driver -cs DEVICE -cg DEVICE -vdd V -idd A"
}

proc ::bocsize::main {arguments} {
    variable commands
    set command [lindex $arguments 0]
    if {$command in {"" -h -help --help help}} {
        puts [usage]
        return [expr {$command eq "" ? 2 : 0}]
    }
    try {
        if {$command ni $commands} {
            fail "unknown command '$command' (known: [join $commands {, }])"
        }
        if {[info commands ::bocsize::command_$command] eq ""} {
            fail "command '$command' is not built yet"
        }
        ::bocsize::command_$command {*}[lrange $arguments 1 end]
    } trap {BOCSIZE USER} {message} {
        puts stderr "bocsize $command: $message"
        return 1
    }
    return 0
}
