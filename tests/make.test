# Make targets
source [file join [file dirname [info script]] common.tcl]

proc fingerprint {} {
    set result {}
    foreach pattern {cells/* build/cells/* build/gds/*.gds build/lut/*.stamp build/lut/*/*.tsv} {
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

cleanupTests
