# ---------------------------------------------------------------------------
# simulate.tcl    compiles and runs a model testbench in Icarus
# ---------------------------------------------------------------------------
# Sourced by run_model.tcl and run_linearity.tcl, which each define fail.

set model_folder [file dirname [file normalize [info script]]]

# Runs BENCH.sv around column.sv in the folder WORK, which is removed after,
# and returns what the run printed.
proc simulate_model {bench parameters work} {
    global model_folder
    file mkdir $work
    set image [file join $work $bench.vvp]
    set sources [list [file join $model_folder column.sv] [file join $model_folder $bench.sv]]

    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        file delete -force $work
        fail "the model does not compile:\n$message"
    }
    set status [catch {exec vvp -n $image +parameters=$parameters 2>@1} output]
    file delete -force $work
    if {$status} {
        fail "the model run failed:\n$output"
    }
    return $output
}
