#!/usr/bin/env tclsh
# ==========================================================================
# run.tcl    sinc3 decimator through the ORFS flow on sky130hd
# ==========================================================================

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run.tcl WORK_FOLDER"
    exit 2
}

set root   [file normalize [file join [file dirname [info script]] ..]]
set work   [file normalize [lindex $argv 0]]
set design sinc3_decimator
set cores  [expr {min([exec nproc], 2)}]
set flow   [list make -f [file join $::env(FLOW_HOME) Makefile] \
               DESIGN_CONFIG=[file join $root flow config.mk] \
               WORK_HOME=$work NUM_CORES=$cores]
set ::env(TMPDIR) /tmp

file mkdir $work
cd $work

# --------------------------------------------------------------------------
# Liberty of each corner, as config.mk gives it
# --------------------------------------------------------------------------
foreach corner {slow fast} {
    set name [string toupper $corner]_LIB_FILES
    set line [exec {*}$flow -s print-$name 2>@1]
    if {![regexp -line "^$name: (\\S+\\.lib)\$" $line -> liberty($corner)]} {
        puts stderr "run.tcl: no single $name in config.mk"
        exit 1
    }
}

# --------------------------------------------------------------------------
# Flow
# --------------------------------------------------------------------------
if {[catch {exec {*}$flow >& [file join $work flow.log]}]} {
    puts stderr "run.tcl: the flow failed, see [file join $work flow.log]"
    exit 1
}

# --------------------------------------------------------------------------
# Slack, one corner per OpenROAD run
# --------------------------------------------------------------------------
set ::env(DECIMATOR_RESULTS) [file join $work results sky130hd $design base]
set ::env(DECIMATOR_SDC)     [file join $root flow $design.sdc]

foreach corner {slow fast} {
    set ::env(DECIMATOR_CORNER)  $corner
    set ::env(DECIMATOR_LIBERTY) $liberty($corner)
    set report [file join $work slack_$corner.rpt]
    if {[catch {exec openroad -no_init -exit [file join $root flow slack.tcl] >& $report}]} {
        puts stderr "run.tcl: timing at the $corner corner failed, see $report"
        exit 1
    }
}
