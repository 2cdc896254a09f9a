# Shared test set-up

package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose {start pass error}

set ::tests [file dirname [file normalize [info script]]]
set ::root [file dirname $::tests]
lappend auto_path [file join $::root lib]
package require bocsize

# run the command line as a user would, in a folder of the test's own
proc bocsize_cli {folder args} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec [info nameofexecutable] [file join $::root bin bocsize] {*}$args 2>@1} output]
    cd $here
    return [list $status $output]
}

proc scratch {name} {
    set folder [file join $::root build test $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# pick the Python with the klayout module
set ::python python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {set ::python $::env(PYTHON_EXE)}

# run a layout check script, echoing its lines
proc layout_check {script args} {
    set status [catch {exec $::python [file join $::root checks $script] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {set code "error $kind"}
    }
    set lines [split [string trimright $output \n] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {set lines [lrange $lines 0 end-1]}
    foreach line $lines {puts "  $line"}
    return [list $code $lines]
}

proc indented {text} {
    foreach line [split [string trimright $text \n] \n] {puts "  $line"}
}
