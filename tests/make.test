# Make targets
source [file join [file dirname [info script]] common.tcl]

proc fingerprint {} {
    set result {}
    foreach pattern {cells/* build/cells/* build/gds/*.gds build/lut/*/*.tsv} {
        foreach path [lsort [glob -nocomplain -directory $::root $pattern]] {
            dict set result $path [list [file mtime $path] [file size $path]]
        }
    }
    return $result
}

test make-twice {a second make changes no file} -body {
    cd $::root
    puts "  first make"
    if {[catch {exec make 2>@1} output]} {return "first make failed: [string range $output end-400 end]"}
    set before [fingerprint]
    after 1100
    puts "  second make"
    if {[catch {exec make 2>@1} output]} {return "second make failed: [string range $output end-400 end]"}
    set changed {}
    dict for {path stamp} [fingerprint] {
        if {![dict exists $before $path] || [dict get $before $path] ne $stamp} {lappend changed $path}
    }
    list [llength [dict keys $before]] $changed
} -match glob -result {[1-9]* {}}

# make follows the tables themselves
test make-table-missing {a missing table is rebuilt, and only its own device's} -body {
    cd $::root
    set table build/lut/sg13_hv_pmos/mos_ff_-40.tsv
    file rename $table $table.kept
    try {
        catch {exec make -n tables 2>@1} output
    } finally {
        file rename $table.kept $table
    }
    puts "  make -n tables without $table:\n    [join [split [string trim $output] \n] "\n    "]"
    catch {exec make -n tables 2>@1} again
    list [regexp -all -line {lut build -dev (\S+)} $output -> device] $device [string match "*Nothing to be done*" $again]
} -result {1 sg13_hv_pmos 1}

# fault patches against the sources as they stand
test make-fault-patches {every planted fault applies without fuzz} -body {
    cd $::root
    set refused {}
    set patches [lsort [glob -directory tests/faults *.patch]]
    foreach patch $patches {
        puts "  patch --dry-run $patch"
        if {[catch {exec patch -p1 --dry-run -F0 -s < $patch 2>@1} output]} {
            lappend refused "$patch: [string trim $output]"
        }
    }
    list [llength $patches] $refused
} -match glob -result {[1-9]* {}}

cleanupTests
