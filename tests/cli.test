# Command line
source [file join [file dirname [info script]] common.tcl]

test cli-unknown-command {an unknown command fails with its name} -body {
    bocsize_cli [scratch cli] frobnicate
} -match glob -result {1 {*unknown command 'frobnicate'*}}

test cli-number-suffix {SPICE suffixes are read} -body {
    lmap text {25m 0.45n 1meg 3.3 10k} {format %.4g [::bocsize::number $text]}
} -result {0.025 4.5e-10 1e+06 3.3 1e+04}

test cli-garbled-number {a garbled number is refused} -body {
    ::bocsize::number 25x {driver -idd}
} -returnCodes error -result {driver -idd: '25x' is not a number}

cleanupTests
