#!/usr/bin/env tclsh
# Test runner

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set pattern *
if {[llength $argv] > 0} {set pattern [lindex $argv 0]}

set files [lsort [glob -nocomplain -directory $tests $pattern.test]]
if {[llength $files] == 0} {
    puts "no test file matches '$pattern'"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set started [clock seconds]

# run each file in its own tclsh, so that a crash counts as a failure
foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set begin [clock seconds]
    set channel [open "|[list [info nameofexecutable] $file] 2>@1" r]
    set summary ""
    while {[gets $channel line] >= 0} {
        puts "   $line"
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set summary [list $total $pass $skip $fail]
        }
    }
    set status [catch {close $channel}]
    if {$summary eq ""} {
        puts "   $name ended without a summary line: counted as one failure"
        incr failed
        continue
    }
    lassign $summary total pass skip fail
    if {$skip > 0} {
        puts "   $name skipped $skip tests: counted as failures"
        incr fail $skip
    }
    if {$status && $fail == 0} {
        puts "   $name exited non-zero: counted as one failure"
        incr fail
    }
    incr passed $pass
    incr failed $fail
    puts "   $name: $pass passed, $fail failed in [expr {[clock seconds] - $begin}] s"
}

puts "tests took [expr {[clock seconds] - $started}] s"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
