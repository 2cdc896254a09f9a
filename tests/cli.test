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

test cli-rejoin-braces {a brace list split by the shell is joined again} -body {
    ::bocsize::rejoin [list -corners "\{mos_tt" mos_ss "mos_ff\}" -dev sg13_lv_nmos]
} -result {-corners {mos_tt mos_ss mos_ff} -dev sg13_lv_nmos}

test cli-rejoin-unclosed {an unclosed brace is refused} -body {
    ::bocsize::rejoin [list -zg "\{2.767" -11.126]
} -returnCodes error -match glob -result {*is not closed*}

test cli-kit-version {the kit version comes from its changelog} -body {
    ::bocsize::kit_version
} -match regexp -result {^[A-Za-z0-9.]+}

cleanupTests
