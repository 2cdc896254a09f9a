# Decks side by side
source [file join [file dirname [info script]] common.tcl]

set ::divider "run_decks divider\n.include source.sp\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"

# read a printed node
proc printed {folder} {
    set log [::bocsize::read_file [file join $folder run.log]]
    if {![regexp -line {^v\(b\)\s*=\s*(\S+)} $log -> value]} {return "no v(b) in $folder/run.log"}
    format %.3f $value
}

test run_decks-files "each run gets its own files, and the runs share one worker" -body {
    set base [scratch run_decks/files]
    set jobs {}
    foreach {name volts} {low 1 high 3} {
        lappend jobs [list $name [file join $base $name] run $::divider [dict create source.sp "V1 a 0 $volts\n"]]
    }
    ::bocsize::run_decks $jobs 1
    list [printed [file join $base low]] [printed [file join $base high]]
} -result {0.500 1.500}

test run_decks-failure "a failed run is named, after every run has ended" -body {
    set base [scratch run_decks/failure]
    set jobs [list [list missing [file join $base missing] run $::divider] \
        [list good [file join $base good] run $::divider [dict create source.sp "V1 a 0 2\n"]]]
    set status [catch {::bocsize::run_decks $jobs 2} message]
    list $status [string match "1 runs failed:\nmissing: *source.sp*" $message] [printed [file join $base good]]
} -result {1 1 1.000}

test run_decks-workers "a count of workers below 1 or not whole is refused" -body {
    lmap count {0 1.5 two} {
        catch {::bocsize::run_decks {} $count} message
        set message
    }
} -match glob -result {*'0' is not a whole number* *'1.5' is not a whole number* *'two' is not a whole number*}

cleanupTests
