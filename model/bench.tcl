#!/usr/bin/env tclsh
# Run by signoff as the command bench "model", from the project's root.

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; this bench runs under signoff"
    }
    return $::env($name)
}

# Figures printed as "name = number" by a tool, collected into an array
proc figures {text arrayName} {
    upvar $arrayName found
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z0-9_]+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "figure $name is not a number: $value"
            }
            set found($name) $value
        }
    }
}

proc run {log args} {
    set failed [catch {exec {*}$args 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$failed} {
        fail "[lindex $args 0] failed, see $log"
    }
    return $output
}

set root [pwd]
set dir [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set corner [need SIGNOFF_CORNER]
set python [file join $root build venv bin python]
foreach tool [list $python] {
    if {![file executable $tool]} {
        fail "missing $tool (make setup)"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool $tool"
    }
}

# TRANSISTORS
# Open loop, feedback and closed loop at each gain, then the gain-8 bandwidth.
set deck [file join $dir response.sp]
set handle [open $deck w]
puts $handle "artpga responses for the model fit at $corner"
puts $handle ".include $header"
puts $handle ".include $netlist"
set body [open [file join $root model response.sp]]
puts -nonewline $handle [read $body]
close $body
close $handle

cd $dir
set output [run ngspice.log ngspice -b $deck]
if {[regexp -line {^Error|^.*[Ee]rror:} $output line]} {
    fail "ngspice reported an error ($line), see ngspice.log"
}
figures $output spice
if {![info exists spice(transistor_bw_g8_khz)] || $spice(transistor_bw_g8_khz) <= 0} {
    fail "ngspice gave no gain-8 bandwidth, see ngspice.log"
}
foreach gain {1 2 4 8} {
    foreach kind {open_loop feedback closed_loop} {
        if {![file exists ${kind}_g$gain]} {
            fail "ngspice wrote no ${kind}_g$gain, see ngspice.log"
        }
    }
}

# FIT
set env(PYTHONDONTWRITEBYTECODE) 1
set env(OMP_NUM_THREADS) 1
set output [run fit.log $python [file join $root model fit.py] $dir \
    --svh [file join $dir artpga_fit.svh] --label "$corner, VOUT 2.0 V"]
figures $output fit
foreach gain {1 2 4 8} {
    foreach name [list loop_ugf_g${gain}_mhz loop_pm_g${gain}_deg fit_residual_pct] {
        if {![info exists fit($name)]} {
            fail "the fit printed no $name, see fit.log"
        }
    }
}

# MODEL
set image [file join $dir tones.vvp]
run iverilog.log iverilog -g2012 -I $dir -I [file join $root model] -o $image \
    [file join $root model artpga_model.sv] [file join $root model tones.sv]
figures [run tones.log vvp -n $image] model
if {![info exists model(model_bw_g8_khz)]} {
    fail "the tone bench printed no model_bw_g8_khz, see tones.log"
}

# FIGURES
set transistors $spice(transistor_bw_g8_khz)
set error [expr {100.0 * ($model(model_bw_g8_khz) - $transistors) / $transistors}]
puts "transistor_bw_g8_khz = $transistors"
puts "model_bw_g8_khz = $model(model_bw_g8_khz)"
puts "bw_g8_error_pct = [format %.3f $error]"
foreach gain {1 2 4 8} {
    puts "loop_ugf_g${gain}_mhz = $fit(loop_ugf_g${gain}_mhz)"
    puts "loop_pm_g${gain}_deg = $fit(loop_pm_g${gain}_deg)"
}
puts "fit_residual_pct = $fit(fit_residual_pct)"
