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
