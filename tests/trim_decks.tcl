# ==========================================================================
# trim_decks.tcl    decks that the trim bench writes, without ngspice
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]

# --------------------------------------------------------------------------
# Stand-ins for the run
# --------------------------------------------------------------------------
set bench::header  /run/header.spice
set bench::netlist /run/cells.spice
set decks {}

# Each deck is kept, and the log handed back holds the readings that the
# caller looks for, so that every deck of a search can be written.
proc bench::simulate {name text temp} {
    global decks
    lappend decks $name $text
    set log ""
    if {[regexp {^sign_} $name]} {
        regexp {echo "sign code (\d+)} $text -> code
        append log "sign code $code out 1e-3\n"
    } else {
        foreach {whole code} [regexp -all -inline {let codes\[\d+\] = (\d+)} $text] {
            append log "trip code $code volts -0.1e-3 resolution 1e-6 tries 0\n"
        }
    }
    return $log
}

# --------------------------------------------------------------------------
# Decks of one search and the temperature runs
# --------------------------------------------------------------------------
set result [trim::search bench::sign {bench::offsets 27} {0 15 16 31}]
bench::offsets -40 [list [dict get $result code]] 0.1
bench::offsets 125 [list [dict get $result code]] 0.1

foreach {name text} $decks {
    puts "==== $name"
    puts -nonewline $text
}
