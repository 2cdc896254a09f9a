# Bench measures on known waveforms
source [file join [file dirname [info script]] common.tcl]

# markers and tolerance
set ::marker(powerup) "power-up measure"
set ::marker(dc) "dc measure"
set ::marker(zbias) "impedance measure"
set ::analysis(powerup) "tran 10n 6u"
set ::analysis(dc) ""
set ::analysis(zbias) ""
set ::tolerance 1e-4

# power-up stub
# M1's gate-to-drain peak is its gate ahead of its drain at 1 us, so that the sign of the difference matters.
set ::stub(powerup) {
VDD vdd 0 3.3
xdut rfin rfout vbo voa iref vdd 0 bocamp_driver

.subckt stub_cascode RFIN RFOUT VCG VSS
VDRAIN x VSS pwl(0 0 1u 0.1 2u 0.4 3u 1.3 4u 0.3 6u 0.6)
ROUT RFOUT VSS 1k
.ends stub_cascode

.subckt bocamp_driver RFIN RFOUT VBO VOA IREF VDD VSS
X1 RFIN RFOUT VCG VSS stub_cascode
VGATE RFIN VSS pwl(0 0 1u 1.0 2u 0.5 6u 0.5)
VGATE_R vrep VSS pwl(0 0 3u 1.2 4u 0.7 6u 0.7)
VDRAIN_R xr VSS pwl(0 0 2.5u 1.1 4u 0.8 6u 0.8)
RCG VCG VSS 1k
RBO VBO VSS 1k
ROA VOA VSS 1k
RREF IREF VSS 1k
RDD VDD VSS 1k
.ends bocamp_driver
}

# peaks of the pwl corners, |0.1 - 1.0| at 1 us, and 0.3 + 0.3 * 1.9 / 2 at 5.9 us
set ::known(powerup) {
    m1_gate_max_v 1.0 m1_drain_max_v 1.3 m1r_gate_max_v 1.2 m1r_drain_max_v 1.1
    m1_gate_drain_max_v 0.9 vx_settled_v 0.585
}

# dc stub, 18.1 mA in all
set ::stub(dc) {
VDD vdd 0 3.3
IREF vdd iref 100u
xdut rfin rfout vbo voa iref vdd 0 bocamp_driver
VFEED vdd vfeed 0
RFEED vfeed 0 220

.subckt stub_cascode RFIN RFOUT VCG VSS
VDRAIN x VSS 0.4
ROUT RFOUT VSS 1k
.ends stub_cascode

.subckt bocamp_driver RFIN RFOUT VBO VOA IREF VDD VSS
X1 RFIN RFOUT VCG VSS stub_cascode
VCASCODE VCG VSS 1.1
VBIAS_R vrb VSS 0.3
VDRAIN_R xr VSS 0.55
VGATE_R vrep VSS 0.62
VBIAS VBO VSS 0.75
RIN RFIN VSS 1k
ROA VOA VSS 1k
RREF IREF VSS 1k
RDD VDD VSS 1.1k
.ends bocamp_driver
}

set ::known(dc) {idd_ma 18.1 im1_ma 15.0 vx 0.4 vcg 1.1 vbo 0.75}

# zbias stub
set ::stub(zbias) {
VDD vdd 0 3.3
IREF vdd iref 100u
xdut rfin rfout vbo voa iref vdd 0 bocamp_driver
LB vbo rfin 1u
IZ 0 rfin dc 0 ac 1

.subckt bocamp_driver RFIN RFOUT VBO VOA IREF VDD VSS
RIN RFIN VSS 100
CIN RFIN VSS 200p
RBO VBO VSS 20
CBO VBO VSS 2n
ROUT RFOUT VSS 1k
ROA VOA VSS 1k
RREF IREF VSS 1k
RDD VDD VSS 1k
.ends bocamp_driver
}

# stub impedance at 10 MHz
proc zbias_network {} {
    set w [::bocsize::rf::omega 10e6]
    set zbo [::bocsize::rf::inv [::bocsize::rf::c [expr {1.0 / 20}] [expr {$w * 2e-9}]]]
    set zb [::bocsize::rf::add [::bocsize::rf::c 0.0 [expr {$w * 1e-6}]] $zbo]
    set yin [::bocsize::rf::c [expr {1.0 / 100}] [expr {$w * 200e-12}]]
    set zin [::bocsize::rf::inv [::bocsize::rf::add $yin [::bocsize::rf::inv $zb]]]
    ::bocsize::rf::mag $zin
}
set ::known(zbias) [dict create z10m_ohm [zbias_network]]

# lines between a bench's markers
proc marked {bench} {
    set lines [split [::bocsize::read_file [file join $::root benches $bench.sp]] \n]
    set begin [lsearch -exact $lines "* begin $::marker($bench)"]
    set end [lsearch -exact $lines "* end $::marker($bench)"]
    if {$begin < 0 || $end <= $begin} {
        error "benches/$bench.sp has no measure between its marker comments"
    }
    return [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]]
}

# swap one probe
proc swap {lines pattern from to} {
    set count 0
    set result {}
    foreach line $lines {
        if {[string match $pattern $line] && [string first $from $line] >= 0} {
            set line [string map [list $from $to] $line]
            incr count
        }
        lappend result $line
    }
    if {$count != 1} {error "$count lines match '$pattern' and hold $from"}
    return $result
}

# figures off their values
proc check {bench name lines {netlist {}}} {
    if {$netlist eq ""} {set netlist $::stub($bench)}
    set deck "* $bench measure on $name\n$netlist\n.control\n"
    if {$::analysis($bench) ne ""} {append deck "$::analysis($bench)\n"}
    append deck [join $lines \n] "\n.endc\n.end\n"
    if {[catch {::bocsize::ngspice [scratch measures_${bench}_$name] measure $deck} log]} {
        puts "  $bench $name: refused, [lindex [split $log \n] 0]"
        return -code error $log
    }

    # read the printed figures
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> figure value]} {
            dict set figures $figure $value
        }
    }

    # compare with the known values
    set off {}
    set shown {}
    dict for {figure known} $::known($bench) {
        if {![dict exists $figures $figure]} {error "$bench $name: no $figure in the log"}
        set value [dict get $figures $figure]
        lappend shown "$figure [format %.4f $value]"
        if {abs($value - $known) > $::tolerance * abs($known)} {
            lappend off $figure
            lset shown end "[lindex $shown end] (known [format %.4f $known])"
        }
    }
    puts "  $bench $name: [join $shown {, }]"
    return $off
}

# markers
foreach bench {powerup dc zbias} {
    test measures-$bench-markers "benches/$bench.sp holds its measure between its markers" -body {
        set lines [marked $bench]
        puts "  $bench: [llength $lines] measure lines"
        lmap figure [dict keys $::known($bench)] {
            expr {[lsearch -regexp $lines "\\m$figure\\M"] >= 0}
        }
    } -result [lrepeat [dict size $::known($bench)] 1]
}

# known values
foreach bench {powerup dc zbias} {
    test measures-$bench-known "the $bench measure prints every figure at its known value" -body {
        check $bench known [marked $bench]
    } -result {}
}

# neighbouring probes
foreach {bench name pattern from to figure} {
    powerup m1_gate_vrep {* m1_gate_max_v *} v(rfin) v(xdut.vrep) m1_gate_max_v
    powerup m1_drain_xr {* m1_drain_max_v *} v(xdut.x1.x) v(xdut.xr) m1_drain_max_v
    powerup m1r_gate_rfin {* m1r_gate_max_v *} v(xdut.vrep) v(rfin) m1r_gate_max_v
    powerup m1r_drain_x {* m1r_drain_max_v *} v(xdut.xr) v(xdut.x1.x) m1r_drain_max_v
    powerup gate_drain_vrep {let gate_drain *} v(rfin) v(xdut.vrep) m1_gate_drain_max_v
    powerup gate_drain_xr {let gate_drain *} v(xdut.x1.x) v(xdut.xr) m1_gate_drain_max_v
    powerup vx_settled_xr {* vx_settled_v *} v(xdut.x1.x) v(xdut.xr) vx_settled_v
    dc idd_vfeed {let idd_ma *} i(vdd) i(vfeed) idd_ma
    dc im1_vdd {let im1_ma *} i(vfeed) i(vdd) im1_ma
    dc vx_xr {let vx *} v(xdut.x1.x) v(xdut.xr) vx
    dc vcg_vrb {let vcg *} v(xdut.vcg) v(xdut.vrb) vcg
    dc vbo_vrep {let vbo *} v(vbo) v(xdut.vrep) vbo
    zbias z_vbo {let z10m_ohm *} v(rfin) v(vbo) z10m_ohm
} {
    test measures-$bench-swap-$name "$from swapped for $to moves $figure off its known value" -body {
        check $bench swap_$name [swap [marked $bench] $pattern $from $to]
    } -result $figure
}

# missing nodes
test measures-powerup-missing-node {a stub without the replica drain fails the measure} -body {
    check powerup missing_node [marked powerup] [regsub -line {^VDRAIN_R .*$} $::stub(powerup) {}]
} -returnCodes error -match glob -result {*failed: Error: measure  m1r_drain_max_v  max(TRIG) : no such vector as 'v(xdut.xr)'*}

test measures-dc-missing-current {a stub with VFEED renamed fails the measure} -body {
    check dc missing_current [marked dc] [string map {VFEED VPROBE} $::stub(dc)]
} -returnCodes error -match glob -result {*failed: Error: RHS "i(vfeed) * 1000" invalid*}

test measures-zbias-missing-node {a stub whose RFIN net has another name fails the measure} -body {
    check zbias missing_node [marked zbias] [string map {" rfin" " gate"} $::stub(zbias)]
} -returnCodes error -match glob -result {*failed: Error: RHS "mag(v(rfin))" invalid*}

# run too short
test measures-powerup-short-run {a run that ends before 5.9 us fails the measure} -body {
    set ::analysis(powerup) "tran 10n 5u"
    check powerup short_run [marked powerup]
} -cleanup {
    set ::analysis(powerup) "tran 10n 6u"
} -returnCodes error -match glob -result {*failed: Error: measure  vx_settled_v  find(AT) : out of interval*}

cleanupTests
