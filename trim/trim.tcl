# ==========================================================================
# trim.tcl    ota1 offset trim search and its transistor bench
# ==========================================================================

# --------------------------------------------------------------------------
# Trim search
# --------------------------------------------------------------------------
namespace eval trim {
    variable bits 5
}

# The sign callback takes a code and returns the sign of the output with the
# input shorted (1 while the trip point is below zero). The offset callback
# takes a list of codes and returns a dict of code and input offset in mV.
# Extra codes ride along with the final offset reading, so a bench can
# measure them in the same run.
proc trim::search {sign offset {extra {}}} {
    variable bits

    # successive approximation, MSB first
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[{*}$sign $trial] > 0} {
            set code $trial
        }
    }

    # final choice between the last code and the next
    set candidates [list $code]
    if {$code < (1 << $bits) - 1} {
        lappend candidates [expr {$code + 1}]
    }
    set codes $candidates
    foreach other $extra {
        if {$other ni $codes} {
            lappend codes $other
        }
    }
    set offsets [{*}$offset $codes]

    set chosen ""
    foreach candidate $candidates {
        if {![dict exists $offsets $candidate]} {
            error "no offset returned for code $candidate"
        }
        set magnitude [expr {abs([dict get $offsets $candidate])}]
        if {$chosen eq "" || $magnitude < $best} {
            set chosen $candidate
            set best   $magnitude
        }
    }
    return [dict create code $chosen searched $code offsets $offsets]
}

proc trim::binary {code} {
    variable bits
    return [format %0${bits}b $code]
}

# --------------------------------------------------------------------------
# Transistor bench
# --------------------------------------------------------------------------
namespace eval bench {}

# ngspice lines of one step: the input goes to a new level, the transient
# runs on by some clock cycles, and the differential output is read into a
# vector when a name for it is given.
proc bench::step {indent input cycles {result ""}} {
    set lines [list "alter vdiff dc = \$&$input" \
                   "let t = t + $cycles*tclk" \
                   "delete all" \
                   "stop when time ge \$&t" \
                   "resume"]
    if {$result ne ""} {
        lappend lines "let n = length(time) - 1" \
            "let $result = v(outp)\[n\] - v(outn)\[n\]"
    }
    set text ""
    foreach line $lines {
        append text $indent $line \n
    }
    return $text
}

# A template line "STEP input cycles ?result?" stands for one step.
proc bench::expand {template} {
    set text ""
    foreach line [split $template \n] {
        if {[regexp {^(\s*)STEP\s+(\S+)\s+(\S+)\s*(\S*)\s*$} $line -> indent input cycles result]} {
            append text [bench::step $indent $input $cycles $result]
        } else {
            append text $line \n
        }
    }
    return [string range $text 0 end-1]
}

namespace eval bench {
    variable folder  ""
    variable header  ""
    variable netlist ""
    variable signs   [dict create]

    # clock cycles
    variable start       40
    variable refresh     2
    variable hold        8

    # offset runs, volts
    variable slope       0.516e-3
    variable first_width 1e-3
    variable width       0.5e-3
    variable steps       9

    # A code whose sign and offset runs disagree by more than this (mV)
    # points to a different mismatch draw in the two decks.
    variable agreement   0.05

    variable circuit {@TITLE@
* the last .temp wins, so this one overrides the header's
.include "@HEADER@"
.temp @TEMP@
.include "@NETLIST@"

* --------------------------------------------------------------------------
* Supplies and bench sources
* --------------------------------------------------------------------------
vsupply  supply 0     {vdd}
rsupply  supply vdd   10
vhigh    high   0     {vdd}
ibench   ibias  0     10u
rbench   ibias  0     1meg

* The clock is gated by vrun so that it can be held high, with the phases
* frozen, while the output settles. A smooth square wave with 1 ns edges
* sets no breakpoints while it is held, where a pulse source would keep
* the time step small.
vrun     run    0     dc 1
bclk     clkgate 0    v = v(high)*(1 - v(run)*(0.5 - 0.5*tanh(200*sin(2*pi*2e6*time))))
rclk     clkgate clk  50

* differential input around the bias block's cmi, 1 kOhm per side
vdiff    diff   0     dc @DIFF@
einp     inpsrc 0     vol = 'v(cmi) + v(diff)/2'
einn     innsrc 0     vol = 'v(cmi) - v(diff)/2'
rinp     inpsrc inp   1k
rinn     innsrc inn   1k

* trim code pins, 1 kOhm each
vtrim0   tsrc0  0     dc @TRIM0@
vtrim1   tsrc1  0     dc @TRIM1@
vtrim2   tsrc2  0     dc @TRIM2@
vtrim3   tsrc3  0     dc @TRIM3@
vtrim4   tsrc4  0     dc @TRIM4@
rtrim0   tsrc0  trim0 1k
rtrim1   tsrc1  trim1 1k
rtrim2   tsrc2  trim2 1k
rtrim3   tsrc3  trim3 1k
rtrim4   tsrc4  trim4 1k

* comparator outputs held, DAC select idle
rdlow    d      0     1k
rdbhigh  db     high  1k

* reset released
rrst     rst    0     50

* --------------------------------------------------------------------------
* Circuit
* --------------------------------------------------------------------------
xbias    ibias ibias1 ibias2 cmi cmo vdd 0 bias
xclk     clk rst d db ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe selp selpb seln selnb
+        reset resetb vdd 0 clockgen
xdut     inp inn outp outn cmo ibias1 ph1 ph2 ph1b ph2b trim0 trim1 trim2 trim3 trim4 vdd 0 ota1

* next-stage load per side
cloadp   outp   0     0.5p
cloadn   outn   0     0.5p

@CONTROL@
.end
}

    # The hold starts 100 ns into a clock period, while the clock is high,
    # so gating it never cuts a phase short. The offset runs keep the same
    # rule for every boundary. The largest time step, 200 ns, is under half
    # a period, so that no clock phase can be stepped over.
    variable sign_control {.control
set num_threads=1
save v(outp) v(outn)

let running = 100n + @START@*500n
stop when time ge $&running
tran 2n @STOP@ 0 200n
alter vrun dc = 0
delete all
resume

let n = length(time) - 1
let out = v(outp)[n] - v(outn)[n]
echo "sign code @CODE@ out $&out"
.endc}

    variable offset_control [bench::expand {.control
set num_threads=1
save v(outp) v(outn) v(high)

* --------------------------------------------------------------------------
* Schedule
* --------------------------------------------------------------------------
let tclk     = 500n
let t        = 100n
let refresh  = @REFRESH@
let approach = 1
let settle   = 4
let steps    = @STEPS@
let nominal  = @SLOPE@
let first    = @ESTIMATE@
let wide     = @FIRSTWIDTH@
let narrow   = @WIDTH@

let total    = @TOTAL@
let codes    = vector(total + 1)
@CODES@
let trips    = vector(total + 1)
let lowest   = 0
let highest  = 0

let t = t + @START@*tclk
stop when time ge $&t
tran 2n 50m 0 200n
alter vrun dc = 0
let vdd_value = v(high)[0]

let i = 0
while i < total
  let code = codes[i]

  * trim code
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  let level = bit0*vdd_value
  alter vtrim0 dc = $&level
  let level = bit1*vdd_value
  alter vtrim1 dc = $&level
  let level = bit2*vdd_value
  alter vtrim2 dc = $&level
  let level = bit3*vdd_value
  alter vtrim3 dc = $&level
  let level = bit4*vdd_value
  alter vtrim4 dc = $&level

  * estimate from the nearest code done, slope from the widest pair
  let estimate = first
  let width = wide
  if i > 0
    let nearest = 0
    let best = 1e9
    let j = 0
    while j < i
      let distance = abs(codes[j] - code)
      if distance < best
        let best = distance
        let nearest = j
      end
      let j = j + 1
    end
    let slope = nominal
    let span = codes[highest] - codes[lowest]
    if span > 3
      let slope = (trips[highest] - trips[lowest])/span
    end
    let estimate = trips[nearest] + slope*(code - codes[nearest])
    let width = narrow
  end
  let count = steps

  * CMFB refresh at the estimate, where the start left none
  if i > 0
    alter vdiff dc = $&estimate
    alter vrun dc = 1
    let t = t + refresh*tclk
    delete all
    stop when time ge $&t
    resume
    alter vrun dc = 0
  end

  * window check, widened until the output changes sign across it
  let lower = estimate - width
  let upper = estimate + width
  let bracketed = 0
  let tries = 0
  while bracketed = 0
    STEP lower settle outlower
    STEP upper settle outupper
    let bracketed = 1
    if outlower > 0
      let bracketed = 0
      let lower = lower - 2*width
    end
    if outupper < 0
      let bracketed = 0
      let upper = upper + 2*width
    end
    if bracketed = 0
      let width = 2*width
      let count = count + 1
      let tries = tries + 1
    end
    if tries > 6
      echo "unbracketed code $&code"
      let bracketed = 1
    end
  end

  * rising sweep
  let k = 0
  while k < count
    let middle = (lower + upper)/2
    STEP lower approach
    STEP middle settle out
    if out > 0
      let upper = middle
    else
      let lower = middle
    end
    let k = k + 1
  end
  let trip = (lower + upper)/2
  let resolution = upper - lower
  echo "trip code $&code volts $&trip resolution $&resolution tries $&tries"

  let trips[i] = trip
  if code < codes[lowest]
    let lowest = i
  end
  if code > codes[highest]
    let highest = i
  end
  let i = i + 1
end
.endc}]
}

proc bench::setup {} {
    variable folder
    variable header
    variable netlist
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder  [file normalize $::env(SIGNOFF_DIR)]
    set header  [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    file mkdir $folder
    cd $folder
}

proc bench::deck {title temp code difference control} {
    variable circuit
    variable header
    variable netlist
    set map [list @TITLE@ $title @HEADER@ $header @NETLIST@ $netlist @TEMP@ $temp \
                 @DIFF@ $difference @CONTROL@ $control]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend map @TRIM$bit@ [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
    }
    return [string map $map $circuit]
}

# Runs one deck in the run folder and returns its log. The log is checked
# for the errors that void a run and for the temperature asked for.
proc bench::simulate {name text temp} {
    variable folder
    set deck [file join $folder $name.sp]
    set log  [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # line-buffered, so that a stop message never splits a printed line
    set failed [catch {exec stdbuf -oL ngspice -b $deck >& $log}]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$failed} {
        error "ngspice stopped with a fault on $name, see $log"
    }

    set pattern {(?n)^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|Timestep too small|no such command|is not a valid|Undefined parameter|Unable to open|unbracketed}
    if {[regexp $pattern $output line]} {
        error "ngspice reported '$line' on $name, see $log"
    }
    # Standard output and error are interleaved in the log, so only whole
    # temperature lines are read.
    set temperatures [regexp -all -inline {Doing analysis at TEMP = ([-+0-9.eE]+) and TNOM} $output]
    if {[llength $temperatures] == 0} {
        error "no analysis ran in $name, see $log"
    }
    foreach {whole value} $temperatures {
        if {abs($value - $temp) > 0.01} {
            error "$name ran at $value C, not $temp C"
        }
    }
    return $output
}

# A figure must be a finite number, because ngspice prints nan and inf
# through echo like any other value.
proc bench::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "no number read for $what"
    }
    return $text
}

# sign of the output with the input shorted, at 27 C
proc bench::sign {code} {
    variable start
    variable hold
    variable sign_control
    variable signs
    set stop [format %.4gu [expr {0.1 + ($start + $hold) * 0.5}]]
    set control [string map [list @START@ $start @STOP@ $stop @CODE@ $code] $sign_control]
    set name sign_[trim::binary $code]
    set text [bench::deck "* trim $name: ota1 output sign, input shorted" 27 $code 0 $control]
    set output [bench::simulate $name $text 27]

    if {![regexp -line "^sign code $code out (\\S+)" $output -> out]} {
        error "no output read from $name"
    }
    bench::number $out "the output in $name"
    set sign [expr {$out > 0 ? 1 : -1}]
    dict set signs $code $sign
    puts [format "sign at code %s: %s (%+.2f mV out)" [trim::binary $code] \
              [expr {$sign > 0 ? "trip below zero, bit kept" : "trip above zero"}] [expr {$out * 1e3}]]
    return $sign
}

# Input offsets in mV of several codes, in one run. The first code's
# estimate is an offset in mV; by default it is half a step above zero,
# where the search leaves its last code.
proc bench::offsets {temp codes {estimate ""} {name ""}} {
    variable slope
    variable first_width
    variable width
    variable steps
    variable offset_control
    variable start
    variable refresh
    if {$estimate eq ""} {
        set trip [expr {-$slope / 2}]
    } else {
        set trip [expr {-$estimate / 1e3}]
    }

    # ngspice can't index a vector of one element, so the deck keeps a spare
    # element after the codes.
    set elements {}
    set index 0
    foreach code $codes {
        lappend elements "let codes\[$index\] = $code"
        incr index
    }
    set control [string map [list @START@ $start @REFRESH@ $refresh @STEPS@ $steps @SLOPE@ $slope @ESTIMATE@ $trip \
                                 @FIRSTWIDTH@ $first_width @WIDTH@ $width @TOTAL@ [llength $codes] \
                                 @CODES@ [join $elements \n]] $offset_control]
    if {$name eq ""} {
        set name offset_[string map {- m} $temp]
    }
    set text [bench::deck "* trim $name: ota1 input offset by bisection" $temp [lindex $codes 0] $trip $control]
    set output [bench::simulate $name $text $temp]

    set offsets [dict create]
    foreach code $codes {
        if {![regexp -line "^trip code $code volts (\\S+)" $output -> volts]} {
            error "no trip point read for code $code from $name"
        }
        bench::number $volts "the trip point of code $code in $name"
        dict set offsets $code [expr {-$volts * 1e3}]
        puts [format "offset at code %s, %s C: %+.4f mV" [trim::binary $code] $temp [expr {-$volts * 1e3}]]
    }
    return $offsets
}

# --------------------------------------------------------------------------
# Model bench
# --------------------------------------------------------------------------
namespace eval model {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable folder  ""
    variable params  ""
    variable image   ""
    variable readings [dict create]

    # The first 256 decisions after the release are dropped while the
    # integrators settle. A window of 8192 reads offsets within about
    # 0.03 mV, where 128 decisions can't resolve 0.1 mV.
    variable reset_cycles 20
    variable settle       256
    variable window       8192

    # The resonator leaves a DC dead band around a zero input, in which the
    # mean reads a fraction of the offset. The pedestal moves the shorted
    # input out of it and is taken off the reading again.
    variable full_scale   0.9
    variable pedestal     1e-3

    # The capacitors set the loop coefficients, so the model needs all of
    # them. noise 1 draws kT/C on cs1 alone, from a fixed seed.
    variable capacitors {cs1 ci1 cg cs2 ci2 cu c1 c2}
    variable required   {cs1 ci1 cg cs2 ci2 cu c1 c2 offset_mid trim_slope temp noise seed}
    variable temp       27
    variable noise      1
    variable seed       1
}

# Loop capacitors of the run's netlist, read by measure/capacitors.py
proc model::capacitors {netlist header} {
    variable root
    variable capacitors
    set python [file join $root .venv bin python]
    if {![file executable $python]} {
        error "$python is missing, make venv builds it"
    }
    set here [pwd]
    cd $root
    set failed [catch {exec $python -m measure.capacitors $netlist $header 2>@1} output]
    cd $here
    if {$failed} {
        error "capacitors could not be read: $output"
    }
    set values [dict create]
    foreach line [split [string trim $output] \n] {
        if {[llength $line] != 2} {
            error "capacitors: unparsed line '$line'"
        }
        lassign $line name value
        dict set values $name [bench::number $value "capacitor $name"]
    }
    foreach name $capacitors {
        if {![dict exists $values $name]} {
            error "capacitors: no $name read from $netlist"
        }
    }
    return $values
}

# Model offsets from the transistor offsets in mV: the mean of codes 15
# and 16 at mid-scale, and the slope across the whole range.
proc model::values {offsets caps} {
    variable capacitors
    variable temp
    variable noise
    variable seed
    foreach code {0 15 16 31} {
        if {![dict exists $offsets $code]} {
            error "no transistor offset at code $code for the model"
        }
    }
    set values [dict create]
    foreach name $capacitors {
        dict set values $name [dict get $caps $name]
    }
    dict set values offset_mid [expr {([dict get $offsets 15] + [dict get $offsets 16]) / 2e3}]
    dict set values trim_slope [expr {([dict get $offsets 31] - [dict get $offsets 0]) / 31e3}]
    dict set values temp  $temp
    dict set values noise $noise
    dict set values seed  $seed
    return $values
}

proc model::write_params {path values} {
    variable required
    foreach name $required {
        if {![dict exists $values $name]} {
            error "model params: $name is missing"
        }
    }
    set text ""
    dict for {name value} $values {
        bench::number $value "model params value $name"
        append text [format "%-12s %s\n" $name $value]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Compiles the model once into the folder.
proc model::setup {directory path} {
    variable root
    variable folder
    variable params
    variable image
    variable readings
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    set folder   [file normalize $directory]
    set params   [file normalize $path]
    set readings [dict create]
    file mkdir $folder
    set image [file join $folder model_tb.vvp]
    file delete $image
    set sources [list [file join $root model modulator_model.sv] [file join $root model model_tb.sv]]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output] || ![file exists $image]} {
        error "iverilog failed: $output"
    }
}

# Bits of one run as 0 and 1, exactly as many as the window
proc model::read_bits {path count} {
    if {![file exists $path]} {
        error "model: no bits were written to $path"
    }
    set channel [open $path r]
    set bits [split [string trim [read $channel]]]
    close $channel
    set bits [lsearch -all -inline -not -exact $bits ""]
    if {[llength $bits] < $count} {
        error "model: [llength $bits] bits written to $path, $count were asked for"
    }
    set bits [lrange $bits 0 [expr {$count - 1}]]
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "model: decision '$bit' in $path is not 0 or 1"
        }
    }
    return $bits
}

# Bitstream mean with the triangular (sinc2) weights of measure/bitstream.py
proc model::weighted_mean {bits} {
    set count [llength $bits]
    set total  0.0
    set weight 0.0
    set k 0
    foreach bit $bits {
        set w [expr {min($k + 1, $count - $k)}]
        set total  [expr {$total + $w * (2 * $bit - 1)}]
        set weight [expr {$weight + $w}]
        incr k
    }
    return [expr {$total / $weight}]
}

# Input offset in mV at one code: the bitstream mean with the input
# shorted and the pedestal on it, less the pedestal. Each code runs once.
proc model::offset {code} {
    variable folder
    variable params
    variable image
    variable readings
    variable reset_cycles
    variable settle
    variable window
    variable full_scale
    variable pedestal
    if {[dict exists $readings $code]} {
        return [dict get $readings $code]
    }

    set name [file join $folder model_[trim::binary $code]]
    file delete $name.txt
    set command [list vvp -n $image +model_params=$params +dc=$pedestal \
                     +reset_cycles=$reset_cycles +settle=$settle +bits=$window \
                     +trim=$code +out=$name.txt]
    set failed [catch {exec {*}$command >& $name.log}]
    set channel [open $name.log r]
    set output [read $channel]
    close $channel
    if {$failed || ![string match "*bits written*" $output]} {
        error "model run at code $code failed, see $name.log"
    }

    set mean [model::weighted_mean [model::read_bits $name.txt $window]]
    set offset [expr {($full_scale * $mean - $pedestal) * 1e3}]
    dict set readings $code $offset
    return $offset
}

proc model::sign {code} {
    set offset [model::offset $code]
    set sign [expr {$offset > 0 ? 1 : -1}]
    puts [format "model sign at code %s: %s (%+.4f mV)" [trim::binary $code] \
              [expr {$sign > 0 ? "trip below zero, bit kept" : "trip above zero"}] $offset]
    return $sign
}

proc model::offsets {codes} {
    set result [dict create]
    foreach code $codes {
        dict set result $code [model::offset $code]
        puts [format "model offset at code %s: %+.4f mV" [trim::binary $code] [dict get $result $code]]
    }
    return $result
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
proc main {} {
    bench::setup

    set result  [trim::search bench::sign {bench::offsets 27} {0 15 16 31}]
    set code    [dict get $result code]
    set offsets [dict get $result offsets]
    puts [format "code chosen %s (%d), search ended at %s" [trim::binary $code] $code \
              [trim::binary [dict get $result searched]]]

    # sign runs against the offset run
    dict for {tried sign} $bench::signs {
        if {[dict exists $offsets $tried]} {
            set offset [dict get $offsets $tried]
            if {$sign * $offset < -$bench::agreement} {
                error [format "code %s gave an output sign against its %+.4f mV offset" [trim::binary $tried] $offset]
            }
        }
    }

    # trimmed offset over temperature
    set largest [expr {abs([dict get $offsets $code])}]
    foreach temp {-40 125} {
        set other [bench::offsets $temp [list $code] [dict get $offsets $code]]
        set largest [expr {max($largest, abs([dict get $other $code]))}]
    }

    set before    [expr {([dict get $offsets 15] + [dict get $offsets 16]) / 2}]
    set halfrange [expr {abs([dict get $offsets 31] - [dict get $offsets 0]) / 2}]
    if {$halfrange <= 0} {
        error "the trim range is empty"
    }
    set step      [expr {abs([dict get $offsets 16] - [dict get $offsets 15])}]

    # model mode on the same sample
    set caps   [model::capacitors $bench::netlist $bench::header]
    set params [model::write_params [file join $bench::folder model_params.txt] \
                    [model::values $offsets $caps]]
    model::setup [file join $bench::folder model] $params
    set found      [trim::search model::sign model::offsets]
    set model_code [dict get $found code]
    puts [format "model code chosen %s (%d), search ended at %s" [trim::binary $model_code] $model_code \
              [trim::binary [dict get $found searched]]]

    # transistor offset at the model's code
    if {![dict exists $offsets $model_code]} {
        set estimate [expr {$before + ([dict get $offsets 31] - [dict get $offsets 0]) / 31.0 * ($model_code - 15.5)}]
        set offsets [dict merge $offsets [bench::offsets 27 [list $model_code] $estimate offset_model_code]]
    }

    puts [format "offset_before_mv = %.4f" $before]
    puts [format "offset_after_mv = %.4f"  $largest]
    puts [format "offset_share = %.4f"     [expr {$before / $halfrange}]]
    puts [format "step_mv = %.4f"          $step]
    puts [format "model_code = %d"         $model_code]
    puts [format "model_code_difference = %d" [expr {abs($model_code - $code)}]]
    puts [format "model_offset_mv = %.4f"  [dict get $offsets $model_code]]
}

# run only as a script, so that a model bench can source the search
if {[info script] eq $::argv0} {
    if {[catch {main} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
