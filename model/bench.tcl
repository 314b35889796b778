#!/usr/bin/env tclsh
# Run by signoff as the command benches "model" (tones) and "model_step" (steps), from
# the project's root: tclsh model/bench.tcl [tones|steps]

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

# A deck of the header, the netlist and the given bodies, run by ngspice in the folder
proc simulate {name title bodies} {
    set deck $name.sp
    set handle [open $deck w]
    puts $handle "$title at $::corner"
    puts $handle ".include $::header"
    puts $handle ".include $::netlist"
    foreach body $bodies {
        puts -nonewline $handle $body
    }
    close $handle
    # Line-buffered, so that a model's warning on stderr never lands inside a printed figure
    set output [run $name.log stdbuf -oL ngspice -b $deck]
    if {[regexp -line {^Error|^.*[Ee]rror:|simulation\(s\) aborted|[Tt]imestep too small} $output line]} {
        fail "ngspice reported an error ($line), see $name.log"
    }
    return $output
}

proc source_text {path} {
    set handle [open [file join $::root $path]]
    set text [read $handle]
    close $handle
    return $text
}

proc need_files {names} {
    foreach name $names {
        if {![file exists $name]} {
            fail "ngspice wrote no $name"
        }
    }
}

set mode [expr {$argc > 0 ? [lindex $argv 0] : "tones"}]
if {$mode ni {tones steps}} {
    fail "unknown mode $mode, give tones or steps"
}
set root [pwd]
set dir [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set corner [need SIGNOFF_CORNER]
set vdd [need SIGNOFF_VDD]
set vref [need SIGNOFF_VREF]
set python [file join $root build venv bin python]
if {![file executable $python]} {
    fail "missing $python (make setup)"
}
foreach tool {ngspice stdbuf iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool $tool"
    }
}
set env(PYTHONDONTWRITEBYTECODE) 1
set env(OMP_NUM_THREADS) 1
cd $dir

# TRANSISTORS FOR THE FIT
# Open loop, feedback, closed loop and input pole at each gain, DC points, codes, slew
# and the chopper at VOUT = 2.0 V, then the ladder's shorts.
set output [simulate response "artpga responses for the model fit" [list [source_text model/response.sp]]]
set handle [open large_signal.txt w]
foreach line [split $output \n] {
    if {[regexp {^\s*[a-z0-9_]+ = \S+\s*$} $line]} {
        puts $handle [string trim $line]
    }
}
close $handle
figures $output spice
if {![info exists spice(transistor_bw_g8_khz)] || $spice(transistor_bw_g8_khz) <= 0} {
    fail "ngspice gave no gain-8 bandwidth, see response.log"
}
set written {input_pin input_source}
foreach gain {1 2 4 8} {
    lappend written open_loop_g$gain feedback_g$gain closed_loop_g$gain
}
need_files $written

# Shorts through the tree by each kind of half, and the ladder nodes' recovery
simulate ladder "artpga ladder shorts for the model fit" [list [source_text model/ladder.sp]]
need_files {ladder_n2_20 ladder_n2_26 ladder_p2_20 ladder_p2_15 ladder_n4_20 ladder_n8_20}

# FIT
set output [run fit.log $python [file join $root model fit.py] $dir \
    --svh [file join $dir artpga_fit.svh] --figures large_signal.txt --label "$corner, VOUT 2.0 V"]
figures $output fit
foreach name {fit_residual_pct input_pole_mhz ladder_tau_t4_us ladder_coupling nmos_threshold_v pmos_threshold_v} {
    if {![info exists fit($name)]} {
        fail "the fit printed no $name, see fit.log"
    }
}
foreach gain {1 2 4 8} {
    foreach name [list loop_ugf_g${gain}_mhz loop_pm_g${gain}_deg fit_form_g$gain] {
        if {![info exists fit($name)]} {
            fail "the fit printed no $name, see fit.log"
        }
    }
}
foreach name [lsort [array names fit]] {
    puts "$name = $fit($name)"
}

if {$mode eq "tones"} {
    # GAIN-8 BANDWIDTH OF THE MODEL
    run iverilog.log iverilog -g2012 -I $dir -I [file join $root model] -o tones.vvp \
        [file join $root model artpga_model.sv] [file join $root model tones.sv]
    figures [run tones.log vvp -n tones.vvp] model
    if {![info exists model(model_bw_g8_khz)]} {
        fail "the tone bench printed no model_bw_g8_khz, see tones.log"
    }
    set transistors $spice(transistor_bw_g8_khz)
    set error [expr {100.0 * ($model(model_bw_g8_khz) - $transistors) / $transistors}]
    puts "transistor_bw_g8_khz = $transistors"
    puts "model_bw_g8_khz = $model(model_bw_g8_khz)"
    puts "bw_g8_error_pct = [format %.3f $error]"
    exit 0
}

# TRANSISTOR STEPS
# Output steps at each gain, then the twelve gain changes of the gain-change bench at
# both skews, on its own circuit.
simulate steps "artpga output steps for the model" [list [source_text model/steps.sp]]
set changes [source_text benches/gain_change.sp]
set circuit [string range $changes [expr {[string first \n $changes] + 1}] [expr {[string first .control $changes] - 1}]]
if {$circuit eq "" || [string first .control $changes] < 0} {
    fail "benches/gain_change.sp has no circuit ahead of its .control block"
}
simulate changes "artpga gain changes for the model" [list $circuit [source_text model/changes.sp]]
need_files {step_g1 step_g2 step_g4 step_g8 gain_change_late gain_change_early}

# THE SAME ON THE MODEL
run iverilog.log iverilog -g2012 -I $dir -I [file join $root model] -o replay.vvp \
    [file join $root model artpga_model.sv] [file join $root model replay.sv]
run replay.log vvp -n replay.vvp +prefix=[file join $dir model_] +vdd=$vdd +vref=$vref

# COMPARISON
set output [run compare.log $python [file join $root model compare.py] $dir \
    --model [file join $dir model_] --table [file join $dir compare.csv]]
figures $output compare
if {![info exists compare(settle_error_pct)]} {
    fail "the comparison printed no settle_error_pct, see compare.log"
}
puts $output
