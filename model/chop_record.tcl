#!/usr/bin/env tclsh
# Clocked chopping on the model for offsets drawn from the mismatch spread:
#   tclsh model/chop_record.tcl FIT_FOLDER OUT_FOLDER SAMPLES SIGMA_MV SEED

proc fail {message} {
    puts stderr "chop_record: $message"
    exit 1
}

if {$argc != 5} {
    fail "give FIT_FOLDER OUT_FOLDER SAMPLES SIGMA_MV SEED"
}
lassign $argv fit out samples sigma seed
if {![file exists [file join $fit artpga_fit.svh]]} {
    fail "no artpga_fit.svh in $fit (make model-fit)"
}
if {![string is integer -strict $samples] || $samples < 1} {
    fail "samples must be a positive integer, not $samples"
}
if {![string is double -strict $sigma] || $sigma <= 0} {
    fail "sigma must be a positive number of millivolts, not $sigma"
}
if {![string is integer -strict $seed]} {
    fail "seed must be an integer, not $seed"
}
file mkdir $out
set root [file dirname [file dirname [file normalize [info script]]]]

# Normal draws by Box and Muller from Tcl's seeded generator
expr {srand($seed)}
proc normal {} {
    set first [expr {1.0 - rand()}]
    set second [expr {rand()}]
    return [expr {sqrt(-2.0 * log($first)) * cos(2.0 * acos(-1.0) * $second)}]
}

set table [open [file join $out chop_record.csv] w]
puts $table "sample,ota_offset_mv,buffer_offset_mv,offset_a_mv,offset_b_mv,residual_mean_uv,residual_max_uv"
set worst 0.0
for {set sample 1} {$sample <= $samples} {incr sample} {
    set ota [expr {$sigma * [normal]}]
    set buffer [expr {$sigma * [normal]}]
    set image [file join $out chop_$sample.vvp]
    if {[catch {exec iverilog -g2012 -I $fit -I [file join $root model] -o $image \
            -Pchop.STEP_NS=5.0 -Pchop.OTA_OFFSET_V=[expr {$ota * 1e-3}] \
            -Pchop.BUFFER_OFFSET_V=[expr {$buffer * 1e-3}] \
            [file join $root model artpga_model.sv] [file join $root model chop.sv] 2>@1} message]} {
        fail "iverilog failed for sample $sample: $message"
    }
    if {[catch {exec vvp -n $image +out=[file join $out chop_$sample.csv]} output]} {
        fail "the chop bench failed for sample $sample: $output"
    }
    foreach name {chop_offset_a_mv chop_offset_b_mv chop_residual_mean_uv chop_residual_max_uv} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value($name)] || ![string is double -strict $value($name)]} {
            fail "the chop bench printed no $name for sample $sample"
        }
    }
    puts $table [format "%d,%.4f,%.4f,%.4f,%.4f,%.3f,%.3f" $sample $ota $buffer \
        $value(chop_offset_a_mv) $value(chop_offset_b_mv) $value(chop_residual_mean_uv) $value(chop_residual_max_uv)]
    if {abs($value(chop_residual_max_uv)) > abs($worst)} {
        set worst $value(chop_residual_max_uv)
    }
}
close $table
puts "chop_record_samples = $samples"
puts "chop_record_residual_worst_uv = $worst"
