# ==========================================================================
# ends.tcl    offsets of trim codes 00000 and 11111 over temperature, gm1
# ==========================================================================
# The trim step is a unit current over gm1 of the input pair, so the range
# follows gm1 over temperature. This run forces the two end codes on one
# sample and reads each offset at -40, 27 and 125 C with the transistor
# bench of trim.tcl, and gm1 of an input device at the end of each run,
# from a replica at the same terminal voltages as in ota1_dc.

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval ends {
    variable temps {-40 27 125}
    variable codes {0 31}

    # replica of xmin1 in circuits/ota1.spice: gate inp, drain outn, source
    # and bulk on the tail
    variable replica {
eprsrc   prsrc  0     xdut.tail 0 1
eprgate  prg    0     inp       0 1
eprdrn   prd    0     outn      0 1
* replica of circuits/ota1.spice xmin1
xrepin1  prd    prg   prsrc prsrc sky130_fd_pr__pfet_01v8_lvt w=240 l=4 as=69.6 ad=69.6 ps=480.6 pd=480.6
}
    variable gm {@m.xrepin1.msky130_fd_pr__pfet_01v8_lvt[gm]}
}

proc ends::main {} {
    variable temps
    variable codes
    variable replica
    variable gm
    bench::setup

    # the replica joins the circuit, and each offset run ends by printing
    # its gm at the last point, the last bisection step of its code
    set bench::circuit [string map [list "@CONTROL@" "$replica\n@CONTROL@"] $bench::circuit]
    set save "save v(outp) v(outn) v(high)"
    if {[string first $save $bench::offset_control] < 0} {
        error "the offset deck no longer saves '$save'"
    }
    set bench::offset_control [string map [list $save "$save $gm" \
        ".endc" "let n = length(time) - 1\nlet g = $gm\nlet gmlast = g\[n\]\necho \"gm1 $&gmlast\"\n.endc"] \
        $bench::offset_control]

    set estimate(0)  6.5
    set estimate(31) -6.5
    foreach temp $temps {
        foreach code $codes {
            set label [string map {- m} $temp]
            set name ends_[trim::binary $code]_$label
            set offsets [bench::offsets $temp [list $code] $estimate($code) $name]
            set offset [dict get $offsets $code]
            set log [file join $bench::folder $name.log]
            set channel [open $log r]
            set output [read $channel]
            close $channel
            if {![regexp -line {^gm1 (\S+)} $output -> value]} {
                error "no gm1 read from $name"
            }
            bench::number $value "gm1 in $name"
            set estimate($code) $offset
            puts [format "offset_%s_%s_mv = %.4f" [trim::binary $code] $label $offset]
            puts [format "gm1_%s_%s_us = %.2f" [trim::binary $code] $label [expr {$value * 1e6}]]
        }
    }
}

if {[catch {ends::main} message]} {
    puts stderr "trim ends: $message"
    exit 1
}
