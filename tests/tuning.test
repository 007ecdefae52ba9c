# tuning bench tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool abs]
::abs::load_block input_stage
set work [file join $root build test tuning]
file mkdir $work
set sp [::input_stage::load_spec]

# Read the tuning deck that the build netlisted
proc bench_deck {} {
    global root
    set f [file join $root build benches tuning.spice]
    if {![file readable $f]} { error "$f is missing; run make build first" }
    set fh [open $f r]
    set text [read $fh]
    close $fh
    return $text
}

# Run a deck alone at CORNER, TEMP and VDD and return its values
proc run_deck {name text {corner tt} {temp 27} {vdd 3.0}} {
    global work
    set text [::ngspice::standalone $text $work $corner $temp $vdd]
    return [::ngspice::parse_values [::ngspice::run_deck [file join $work $name] $text]]
}

# Replace the block in the tuning deck by stand-in elements
# The stand-in gives Vin = VIN, Zin = ZIN and an HG current of IQ plus GAIN times the
# input signal, each an expression of v(vdac). An ideal source sets Vin, so Zin is the
# series element alone.
proc standin {vin zin iq gain} {
    set deck [bench_deck]
    set deck [regsub {(?wi)^\.subckt input_stage .*?^\.ends[^\n]*\n} $deck ""]
    if {[regexp -nocase {\.subckt input_stage} $deck]} { error "the tuning deck's .subckt input_stage was not removed" }
    set lines [join [list \
        "Bsrc nsrc 0 V = $vin" \
        "Vsense in nz 0" \
        "Bz nz nsrc I = (v(nz) - v(nsrc)) / ($zin)" \
        "Bhg hg 0 I = $iq + ($gain) * i(Vsense)" \
        "Rib ib vdd 10k"] \n]
    set deck [regsub -all -line {^[Xx]dut .*$} $deck $lines]
    if {![string match "*Bsrc nsrc*" $deck]} { error "no Xdut line in the tuning deck" }
    # Drop the seed and the nodesets, which name the block's nets
    if {![regsub {\* Seed the nodesets.*?\nreset\n} $deck "" deck]} { error "no seed in the tuning deck" }
    return [regsub -all -line {^\.nodeset .*$} $deck ""]
}

proc show {v} {
    set out {}
    foreach k {range_v monotonic span_vdac_lo span_vdac_hi ac_runs} {
        lappend out "$k = [expr {[dict exists $v $k] ? [dict get $v $k] : {absent}}]"
    }
    puts "  [join $out {, }]"
}

# Give |Zin| 30 ohm between LO and HI and 10 kohm outside
proc zwindow {lo hi} {
    return "30 + 1e4 * (u($lo - v(vdac)) + u(v(vdac) - $hi))"
}
set vin_lin {v(vdac)}
set iq {50u}
set gain 0.125

test tuning-1.1 {a span of 1.49 V prints just under 1.5 V, within the edge resolution} -body {
    set v [run_deck under [standin $vin_lin [zwindow 0.61 2.10] $iq $gain]]
    show $v
    set r [dict get $v range_v]
    list [expr {$r < 1.5 && $r > 1.48}] [dict get $v monotonic]
} -result {1 1.000000e+00}

test tuning-1.2 {a span of 1.52 V prints at least 1.5 V} -body {
    set v [run_deck over [standin $vin_lin [zwindow 0.61 2.13] $iq $gain]]
    show $v
    set r [dict get $v range_v]
    expr {$r >= 1.5 && $r <= 1.52}
} -result 1

test tuning-1.3 {a Vin that falls by 50 mV at one step prints monotonic 0} -body {
    set vin {v(vdac) - 0.025 * (1 + tanh((v(vdac) - 1.505) / 0.001))}
    set v [run_deck falls [standin $vin [zwindow 0.61 2.50] $iq $gain]]
    show $v
    dict get $v monotonic
} -result 0.000000e+00

# Two good stretches, the Vin span of one 0.69 V and of the other 0.99 V
test tuning-2.1 {two stretches, the wider one second: range is the wider one} -body {
    set z "30 + 1e4 * (u(0.31 - v(vdac)) + u(v(vdac) - 1.0) * u(1.51 - v(vdac)) + u(v(vdac) - 2.5))"
    set v [run_deck wide_second [standin $vin_lin $z $iq $gain]]
    show $v
    list [expr {abs([dict get $v range_v] - 0.99) < 0.01}] [expr {abs([dict get $v span_vdac_lo] - 1.51) < 0.01}]
} -result {1 1}

test tuning-2.2 {two stretches, the wider one first: range is the wider one} -body {
    set z "30 + 1e4 * (u(0.31 - v(vdac)) + u(v(vdac) - 1.30) * u(1.81 - v(vdac)) + u(v(vdac) - 2.5))"
    set v [run_deck wide_first [standin $vin_lin $z $iq $gain]]
    show $v
    list [expr {abs([dict get $v range_v] - 0.99) < 0.01}] [expr {abs([dict get $v span_vdac_lo] - 0.31) < 0.01}]
} -result {1 1}

# A change at VDAC 2.205 V, above the nominal 2.0 V, of the gain or the current. The span
# of 0.61 .. 2.95 V ends there when the change is past its tolerance. The current comes
# from the dc sweep, interpolated between its 10 mV steps, so its edge is placed within
# 2.20 .. 2.21 V, and the gain's edge is bisected to 5 mV.
proc stepped {name what share} {
    global vin_lin iq gain
    set step "(1 + $share * u(v(vdac) - 2.205))"
    if {$what eq "gain"} {
        set v [run_deck $name [standin $vin_lin [zwindow 0.61 2.95] $iq "$gain * $step"]]
    } else {
        set v [run_deck $name [standin $vin_lin [zwindow 0.61 2.95] "$iq * $step" $gain]]
    }
    show $v
    set hi [dict get $v span_vdac_hi]
    if {$hi > 2.195 && $hi < 2.215} { return 2.20 }
    return [format %.2f $hi]
}

test tuning-3.1 {an HG gain 1.1 % high ends the span at 2.2 V} -body {
    stepped gain_over gain 0.011
} -result 2.20

test tuning-3.2 {an HG gain 0.9 % high does not end the span} -body {
    stepped gain_under gain 0.009
} -result 2.95

test tuning-3.3 {an HG gain 1.1 % low ends the span at 2.2 V} -body {
    stepped gain_low gain -0.011
} -result 2.20

test tuning-3.4 {an HG current 10.5 % low ends the span at 2.2 V} -body {
    stepped current_over current -0.105
} -result 2.20

test tuning-3.5 {an HG current 9.5 % low does not end the span} -body {
    stepped current_under current -0.095
} -result 2.95

test tuning-3.6 {a negative Re Zin of 30 ohm ends the span at 2.2 V} -body {
    set z "30 - 60 * u(v(vdac) - 2.205)"
    set v [run_deck re_negative [standin $vin_lin $z $iq $gain]]
    show $v
    format %.2f [dict get $v span_vdac_hi]
} -result 2.20

test tuning-4.1 {a failed run voids the bench: a stand-in with no DC path at in stops ngspice} -body {
    set deck [standin $vin_lin 30 $iq $gain]
    set deck [regsub -line {^Bz .*$} $deck "Cz nz nsrc 1p"]
    run_deck floating $deck
} -returnCodes error -match glob -result "ngspice in *floating*"

# Sweep VDAC in 10 mV steps with an op and an ac run at each step, in a deck of its own,
# and find the widest counted Vin span in Tcl.
proc plain_range {name corner temp vdd} {
    global sp root work
    # Let this reference sweep step gmin where Newton alone does not converge
    set deck [string map [list [::input_stage::solver_options] ""] [bench_deck]]
    # Replace by index, because regsub would take each & of $&name as the match
    if {![regexp -indices {(?w)^\.control.*?^\.endc\n} $deck span]} { error "no .control section in the tuning deck" }
    set deck [string replace $deck {*}$span [string map [list @f0@ [dict get $sp f_gain_hz] @f1@ [dict get $sp f_zin_hz]] {.control
set num_threads=1
op
set opplot = $curplot
setplot const
let vddv = {$opplot}.v(vdd_src)
destroy $opplot
let k = 0
let vd = 0
let vinop = 0
let ihgop = 0
let zr = 0
let zm = 0
let ga = 0
while k * 0.01 le vddv + 1e-9
  let vd = k * 0.01
  alter vdac dc = $&vd
  op
  let vinop = v(in)
  let ihgop = -i(vhg)
  destroy $curplot
  ac lin 3 @f0@ @f1@
  let zr = real(v(in))[0]
  let zm = mag(v(in))[2]
  let ga = mag(i(vhg))[0]
  destroy $curplot
  echo step $&vd $&vinop $&ihgop $&zr $&zm $&ga
  let k = k + 1
end
.endc
}]]
    set text [::ngspice::standalone $deck $work $corner $temp $vdd]
    set log [::ngspice::run_deck [file join $work $name] $text]
    set rows {}
    foreach line [split $log \n] {
        if {[regexp {^step (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> vd vin ihg zr zm ga]} {
            lappend rows [list $vd $vin $ihg $zr $zm $ga]
        }
    }
    if {[llength $rows] < 100} { error "plain sweep gave [llength $rows] steps" }

    # Take nominal gain and current at the nominal VDAC
    set vnom [dict get $sp vdac_nom_v]
    foreach r $rows {
        if {abs([lindex $r 0] - $vnom) < 1e-6} { lassign $r - - inom - - gnom }
    }
    set best 0.0
    set first {}
    foreach r [concat $rows [list {}]] {
        set good 0
        if {$r ne ""} {
            lassign $r vd vin ihg zr zm ga
            set good [expr {$zm <= [dict get $sp zin_max_ohm] && $zr > 0
                            && abs($ga / $gnom - 1) <= [dict get $sp tuning_gain_tol]
                            && abs($ihg / $inom - 1) <= [dict get $sp tuning_current_tol]}]
        }
        if {$good && $first eq ""} { set first $vin }
        if {!$good && $first ne ""} {
            set best [expr {max($best, $last - $first)}]
            set first {}
        }
        if {$good} { set last $vin }
    }
    return $best
}

test tuning-5.1 {on the schematic at ss_hot, the bench's range is within 20 mV of an op and ac at each 10 mV step} -body {
    set v [run_deck design_ss_hot [bench_deck] ss 85 3.0]
    show $v
    set plain [plain_range plain_ss_hot ss 85 3.0]
    puts [format "  bench %.4f V, plain sweep %.4f V, difference %.1f mV" [dict get $v range_v] $plain \
              [expr {1e3 * ([dict get $v range_v] - $plain)}]]
    expr {abs([dict get $v range_v] - $plain) <= 0.020}
} -result 1

# Run a deck alone at CORNER, TEMP and VDD and return its log
proc run_log {name text corner temp vdd} {
    global work
    set text [::ngspice::standalone $text $work $corner $temp $vdd]
    return [::ngspice::run_deck [file join $work $name] $text]
}

# A third of the 3,914 iterations of the tuning bench at tt on the extracted layout of
# commit e3822bb, before the nodesets were seeded
set bound_total 1305

test tuning-6.1 {at fs, -40 C, 3.0 V on the schematic every op of the tuning bench converges by Newton, within a third of the old total} -body {
    set log [run_log fs_cold [bench_deck] fs -40 3.0]
    set v [::ngspice::parse_values $log]
    show $v
    set n [::ngspice::iterations $log]
    puts "  $n iterations, [llength [::ngspice::fallbacks $log]] fallback notes"
    list [dict exists $v range_v] [llength [::ngspice::fallbacks $log]] [expr {$n <= $bound_total}]
} -result {1 0 1}

# Keep the bench up to the seed's reset and run one VDAC point after it
proc point_deck {vdac} {
    global sp
    set deck [bench_deck]
    if {![regexp -indices {\nreset\n} $deck span]} { error "no reset in the tuning deck" }
    if {![regexp -indices {(?w)^\.endc\n} $deck end]} { error "no .endc in the tuning deck" }
    set point "\nreset\nalter vdac dc = $vdac\nac lin 3 [dict get $sp f_gain_hz] [dict get $sp f_zin_hz]\nrusage totiter\n"
    return [string replace $deck [lindex $span 0] [expr {[lindex $end 0] - 1}] $point]
}

# The op and ac of one point after the seed, at each end of the VDAC sweep
set bound_point 20

foreach {id vdac} {6.2 0 6.3 2.9} {
    test tuning-$id "one tuning point at fs, -40 C, 3.0 V, VDAC $vdac V, takes at most $bound_point iterations after the seed" -body {
        set log [run_log point_$vdac [point_deck $vdac] fs -40 3.0]
        set lines [regexp -all -inline -line {^Total iterations = (\d+)$} $log]
        if {[llength $lines] != 4} { error "expected two iteration totals, got: $lines" }
        set n [lindex $lines 3]
        puts "  seed op [lindex $lines 1], point $n iterations, [llength [::ngspice::fallbacks $log]] fallback notes"
        list [expr {$n <= $bound_point}] [llength [::ngspice::fallbacks $log]]
    } -result {1 0}
}

test tuning-6.4 {an op that Newton alone does not solve stops the run before any figure is printed} -body {
    # A sink of 2 mA tanh((v - 1) / 10 uV) against 0.5 mA has its root at 1.000003 V, which
    # gmin stepping finds and Newton from 0 V does not.
    set deck [standin $vin_lin 30 $iq $gain]
    set deck [regsub -line {^Rib .*$} $deck "&\nIhard 0 nh 0.5m\nBhard nh 0 I = 2m * tanh((v(nh) - 1) * 1e5) + 1e-9 * v(nh)"]
    set failed [catch {run_log hard $deck tt 27 3.0} msg]
    set fh [open [file join $work hard ngspice.log]]
    set log [read $fh]
    close $fh
    puts "  [lindex [split $msg \n] 0]"
    list $failed [regexp -line {^range_v} $log] [regexp {operating point could not be simulated} $log]
} -result {1 0 1}

test tuning-6.5 {a log without an iteration total fails the count} -body {
    ::ngspice::iterations "range_v = 1.9\nmonotonic = 1\n"
} -returnCodes error -result "no 'Total iterations' line in the log"

cleanupTests
