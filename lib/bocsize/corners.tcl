# Specification corners

namespace eval ::bocsize {
    # locked limits file
    variable limits [file join [file dirname [file dirname $library]] signoff driver.limits.toml]
    variable corner_cache {}

    # The kit's diode and HBT model files state -40 to 125 C, and its MOS files give no range.
    variable temperature_range {-40 125}
}

# read the corner tables
proc ::bocsize::read_corners {path} {
    set text [read_file $path]
    set corners {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {lappend corners $current}
            set current [expr {$line eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(?:"([^"]*)"|([-+0-9.eE]+))\s*(?:#.*)?$} $line -> key text value]} {
            fail "$path line $number: cannot read '$line' in a corner"
        }
        if {$key ni {name process vdd temp res cap}} {
            fail "$path line $number: unknown corner key '$key'"
        }
        if {$key in {vdd temp}} {
            if {$value eq "" || ![string is double -strict $value]} {fail "$path line $number: $key must be a number"}
            dict set current $key $value
        } else {
            if {$value ne ""} {fail "$path line $number: $key must be a quoted word"}
            dict set current $key $text
        }
    }
    if {$current ne ""} {lappend corners $current}
    if {[llength $corners] == 0} {fail "$path holds no \[\[corner\]\] table"}

    # model sections of each corner
    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "$path: the corner at line [dict get $corner line] has no $key"
            }
        }
        set name [dict get $corner name]
        if {[dict exists $result $name]} {fail "$path: corner '$name' is given twice"}
        set process [dict get $corner process]
        if {$process ni {tt ss ff sf fs}} {fail "$path: corner '$name' has the unknown process '$process'"}
        set entry [dict create mos mos_$process temp [dict get $corner temp] vdd [dict get $corner vdd]]
        foreach key {res cap} {
            set part [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
            if {$part ni {typ wcs bcs}} {fail "$path: corner '$name' has the unknown $key corner '$part'"}
            dict set entry $key ${key}_$part
        }
        check_temperature [dict get $entry temp] "$path: corner '$name'"
        dict set result $name $entry
    }
    return $result
}

proc ::bocsize::corners {} {
    variable limits
    variable corner_cache
    if {$corner_cache eq ""} {set corner_cache [read_corners $limits]}
    return $corner_cache
}

proc ::bocsize::corner_names {} {
    dict keys [corners]
}

proc ::bocsize::corner {name} {
    set corners [corners]
    if {![dict exists $corners $name]} {
        fail "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc ::bocsize::check_temperature {temp what} {
    variable temperature_range
    lassign $temperature_range low high
    if {$temp < $low || $temp > $high} {
        fail "$what: [format %g $temp] C is outside the models' $low to $high C"
    }
    return $temp
}
