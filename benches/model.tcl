#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model.tcl    model parameters from block runs, model against transistors
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here figures.tcl]

namespace eval model {
    variable parameters {
        dac_bit0_ua dac_bit1_ua dac_bit2_ua dac_bit3_ua dac_bit4_ua dac_bit5_ua
        copier_error_code8_pct copier_error_code63_pct
        droop_pct_per_ms
        monitor_gain monitor_offset_ua
    }
    variable outputs {model_iled_code32_ua model_inl_lsb model_dnl_lsb}
}

# ---------------------------------------------------------------------------
# Figures from the measures
# ---------------------------------------------------------------------------

# copier CODE IDAC ILED VCOL: signed error of each code, and the mean column
# voltage while programming
proc model::copier {records} {
    set errors {}
    set voltages {}
    foreach record [figures::select $records copier 4] {
        lassign $record code dac led column
        set code [expr {int($code)}]
        if {[dict exists $errors $code]} {
            error "two copier records for code $code"
        }
        dict set errors $code [figures::error_pct $led $dac]
        lappend voltages $column
    }
    foreach code {8 63} {
        if {![dict exists $errors $code]} {
            error "no copier record for code $code"
        }
    }
    if {[dict size $errors] != 2} {
        error "copier records for codes [dict keys $errors], not 8 and 63"
    }
    return [list [dict get $errors 8] [dict get $errors 63] [figures::mean $voltages]]
}

# droop T_START_S I_START T_END_S I_END: signed change in % per ms
proc model::droop_rate {records} {
    set found [figures::select $records droop 4]
    if {[llength $found] != 1} {
        error "expected one droop record, found [llength $found]"
    }
    lassign [lindex $found 0] start current_start end current_end
    if {$end <= $start} {
        error "the hold ends before it starts"
    }
    set change [figures::error_pct $current_end $current_start]
    return [expr {$change / (($end - $start) * 1e3)}]
}

# monitor CODE IPIXEL IMON: straight line through codes 8 and 63, offset in uA
proc model::monitor_fit {records} {
    set points {}
    foreach record [figures::select $records monitor 3] {
        lassign $record code pixel mon
        set code [expr {int($code)}]
        if {[dict exists $points $code]} {
            error "two monitor records for code $code"
        }
        dict set points $code [list [expr {$pixel * 1e6}] [expr {$mon * 1e6}]]
    }
    foreach code {8 63} {
        if {![dict exists $points $code]} {
            error "no monitor record for code $code"
        }
    }
    lassign [dict get $points 8] pixel_low mon_low
    lassign [dict get $points 63] pixel_high mon_high
    if {$pixel_high == $pixel_low} {
        error "the two pixel currents are equal"
    }
    set gain [expr {($mon_high - $mon_low) / ($pixel_high - $pixel_low)}]
    return [list $gain [expr {$mon_low - $gain * $pixel_low}]]
}

# bit K ISINK: the six bit currents in uA, bit 0 first
proc model::bits {records} {
    set currents {}
    foreach record [figures::select $records bit 2] {
        lassign $record bit current
        set bit [expr {int($bit)}]
        if {[dict exists $currents $bit]} {
            error "two records for bit $bit"
        }
        if {$current <= 0} {
            error "bit $bit sinks no current"
        }
        dict set currents $bit [expr {$current * 1e6}]
    }
    set values {}
    foreach bit {0 1 2 3 4 5} {
        if {![dict exists $currents $bit]} {
            error "no record for bit $bit"
        }
        lappend values [dict get $currents $bit]
    }
    return $values
}

# code32 IDAC ILED: the LED current at code 32 in uA
proc model::code32 {records} {
    set found [figures::select $records code32 2]
    if {[llength $found] != 1} {
        error "expected one code32 record, found [llength $found]"
    }
    lassign [lindex $found 0] dac led
    if {$led <= 0} {
        error "no LED current at code 32"
    }
    return [expr {$led * 1e6}]
}

# ---------------------------------------------------------------------------
# Parameter file and model output
# ---------------------------------------------------------------------------

proc model::write_parameters {path values} {
    variable parameters
    set lines {}
    foreach name $parameters {
        if {![dict exists $values $name]} {
            error "no value for parameter $name"
        }
        lappend lines [format "%-24s %.8g" $name [figures::number [dict get $values $name]]]
    }
    foreach name [dict keys $values] {
        if {$name ni $parameters} {
            error "unknown parameter $name"
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# "name = number" lines of the model runner; each output exactly once
proc model::read_outputs {text} {
    variable outputs
    set found {}
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "unparsed line from the model: '$line'"
        }
        if {[dict exists $found $name]} {
            error "the model printed $name twice"
        }
        dict set found $name [figures::number $value]
    }
    foreach name $outputs {
        if {![dict exists $found $name]} {
            error "the model printed no $name"
        }
    }
    return $found
}

proc model::agreement_pct {predicted measured} {
    if {$measured <= 0} {
        error "the transistor current is not positive"
    }
    return [figures::error_pct $predicted $measured]
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Lines common to the pixel decks: the column edge with its ammeter, one pixel
# and its row driver, and the LED held at vf = 3.0 V.
proc model::pixel_deck {title codes tran measures} {
    global env root
    set lines [list $title \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice column.spice]" \
        ".include [file join $root benches models led.spice]" \
        ".include [file join $root benches models row_driver.spice]" \
        ".include [file join $root benches models edge.spice]"]
    foreach bit {0 1 2 3 4 5} source $codes {
        lappend lines "vcode$bit ncode$bit 0 $source" "rcode$bit ncode$bit code$bit 1k"
    }
    lappend lines \
        "vpre npre 0 pulse({vlogic} 0 113u 1n 1n 11u 30u 2)" \
        "rpre npre pre 1k" \
        "vpwm npwm 0 pulse(0 {vlogic} 123.7u 1n 1n 1u 30u 2)" \
        "rpwm npwm pwm 1k" \
        "vtest_in ntest 0 0" \
        "rtest ntest test 1k" \
        "vvtest vtest 0 3.0" \
        "xpixel vdd 0 col vcas data data_b monl led prog_gate_b prog_dummy prog_col_b write mon_sel_b pixel" \
        "xdriver prog_gate_b prog_dummy prog_col_b write mon_sel_b row_driver t0=110u t1=140u" \
        "vled led nled 0" \
        "xled nled 0 led vf=3.0" \
        $tran ".control" {*}$measures ".endc" ".end"
    return [join $lines \n]
}

# code 8 in the slot at 110 us, code 63 in the slot at 140 us
proc model::copier_deck {} {
    set step "pwl(0 0 140u 0 140.001u {vlogic})"
    set codes [list $step $step $step "{vlogic}" $step $step]
    set measures {
        "save i(vdac) i(vled) v(col)"
        "run"
        "let isink = -i(vdac)"
        "meas tran idac8 avg isink from=122.4u to=123.4u"
        "meas tran vcol8 avg v(col) from=122.4u to=123.4u"
        "meas tran iled8 avg i(vled) from=128.5u to=129.5u"
        "meas tran idac63 avg isink from=152.4u to=153.4u"
        "meas tran vcol63 avg v(col) from=152.4u to=153.4u"
        "meas tran iled63 avg i(vled) from=158.5u to=159.5u"
        "echo \"bench copier\" > copier.txt"
        "echo \"copier 8 $&idac8 $&iled8 $&vcol8\" >> copier.txt"
        "echo \"copier 63 $&idac63 $&iled63 $&vcol63\" >> copier.txt"
    }
    pixel_deck "model: copier error at codes 8 and 63" $codes ".tran 10n 160u uic" $measures
}

# code 32 in one slot at 110 us
proc model::code32_deck {} {
    set codes [list 0 0 0 0 0 "{vlogic}"]
    set measures {
        "save i(vdac) i(vled)"
        "run"
        "let isink = -i(vdac)"
        "meas tran idac32 avg isink from=122.4u to=123.4u"
        "meas tran iled32 avg i(vled) from=128.5u to=129.5u"
        "echo \"bench code32\" > code32.txt"
        "echo \"code32 $&idac32 $&iled32\" >> code32.txt"
    }
    pixel_deck "model: LED current at code 32" $codes ".tran 10n 130u uic" $measures
}

# Code 32 held with the LED on from 124 us to the end of the frame. The step
# may grow to 2 us after the row, as in the droop bench.
proc model::droop_deck {} {
    set codes [list 0 0 0 0 0 "{vlogic}"]
    set measures {
        "save i(vled)"
        "run"
        "meas tran hold_start avg i(vled) from=130u to=140u"
        "meas tran hold_end avg i(vled) from=16.82m to=16.83m"
        "echo \"bench droop\" > droop.txt"
        "echo \"droop 135e-6 $&hold_start 16.825e-3 $&hold_end\" >> droop.txt"
    }
    set deck [pixel_deck "model: droop of a held pixel at code 32" $codes ".tran 1u 16.84m 0 2u uic" $measures]
    # one bit-plane only: the second slot's write would rewrite the latch
    return [string map {"pulse(0 {vlogic} 123.7u 1n 1n 1u 30u 2)" "pulse(0 {vlogic} 123.7u 1n 1n 1u 30u 1)"
        "t0=110u t1=140u" "t0=110u"} $deck]
}

# Pixel a is programmed at code 8 and pixel b at code 63, then each is
# selected in turn on a monitor line that carries fourteen more pixels, which
# are never programmed and whose outputs float up to vdd.
proc model::monitor_deck {} {
    global env root
    set step "pwl(0 0 125u 0 125.001u {vlogic})"
    set lines [list "model: monitor at codes 8 and 63" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice column.spice]" \
        ".include [file join $root benches models row_driver.spice]"]
    lappend lines \
        "vsupply vdd 0 pwl(0 0 1u {vdd})" \
        "vsupply_logic vddl 0 pwl(0 0 1u {vlogic})" \
        "vsupply_ref nref 0 pwl(0 0 1u {vdd})" \
        "iref nref iref 1u" \
        "vmon mon 0 2.5" \
        "vpixel_a vdd vdd_a 0" \
        "vpixel_b vdd vdd_b 0"
    foreach bit {0 1 2 3 4 5} source [list $step $step $step "{vlogic}" $step $step] {
        lappend lines "vcode$bit ncode$bit 0 $source" "rcode$bit ncode$bit code$bit 1k"
    }
    lappend lines \
        "vpre npre 0 pulse({vlogic} 0 113u 1n 1n 11u 15u 2)" \
        "rpre npre pre 1k" \
        "vpwm npwm 0 pulse(0 {vlogic} 123.7u 1n 1n 1u 15u 2)" \
        "rpwm npwm pwm 1k" \
        "vtest_in ntest 0 pwl(0 0 141u 0 141.001u {vlogic})" \
        "rtest ntest test 1k" \
        "vvtest vtest 0 3.0" \
        "xedge vdd vddl 0 iref code0 code1 code2 code3 code4 code5 pre pwm test vtest mon col col vcas data data_b monl column_edge" \
        "xlines 0 col vcas data data_b monl column_lines" \
        "cload col 0 1p" \
        "xpixel_a vdd_a 0 col vcas data data_b monl out_a gate_b_a dummy_a col_b_a write_a sel_b_a pixel" \
        "xdriver_a gate_b_a dummy_a col_b_a write_a sel_b_a row_driver t0=110u tsel=141u tdesel=184u" \
        "xpixel_b vdd_b 0 col vcas data data_b monl out_b gate_b_b dummy_b col_b_b write_b sel_b_b pixel" \
        "xdriver_b gate_b_b dummy_b col_b_b write_b sel_b_b row_driver t0=125u tsel=184u tdesel=1" \
        "vidle nidle 0 pwl(0 0 1u {vdd})" \
        "ridle nidle idle 1k" \
        "rwrite_idle 0 write_idle 1k"
    for {set row 2} {$row < 16} {incr row} {
        lappend lines "xpixel$row vdd 0 col vcas data data_b monl out$row idle idle idle write_idle idle pixel"
    }
    lappend lines \
        ".tran 10n 204u uic" \
        ".control" \
        "save i(vmon) i(vpixel_a) i(vpixel_b)" \
        "run" \
        "let isunk = -i(vmon)" \
        "meas tran pixel8 avg i(vpixel_a) from=182.5u to=183.5u" \
        "meas tran mon8 avg isunk from=182.5u to=183.5u" \
        "meas tran pixel63 avg i(vpixel_b) from=203u to=204u" \
        "meas tran mon63 avg isunk from=203u to=204u" \
        "echo \"bench monitor\" > monitor.txt" \
        "echo \"monitor 8 $&pixel8 $&mon8\" >> monitor.txt" \
        "echo \"monitor 63 $&pixel63 $&mon63\" >> monitor.txt" \
        ".endc" ".end"
    return [join $lines \n]
}

# The bias and the DAC alone, each bit switched on alone for 15 us from
# 110 us. col and the replica output are held at the column voltage that the
# copier run measured, through the ammeter.
proc model::bits_deck {column} {
    global env
    set lines [list "model: DAC bits alone" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        "vsupply vdd 0 pwl(0 0 1u {vdd})" \
        "vsupply_logic vddl 0 pwl(0 0 1u {vlogic})" \
        "vsupply_ref nref 0 pwl(0 0 1u {vdd})" \
        "iref nref iref 1u" \
        "xbias vdd 0 iref nbias ncasc ntail vcas bias" \
        "xdac vdd vddl 0 code0 code1 code2 code3 code4 code5 nbias ncasc col rep current_dac" \
        [format "vcol col 0 pwl(0 0 1u %.6g)" $column] \
        [format "vrep rep 0 pwl(0 0 1u %.6g)" $column]]
    foreach bit {0 1 2 3 4 5} {
        set on [expr {110 + 15 * $bit}]
        set off [expr {$on + 15}]
        lappend lines \
            "vcode$bit ncode$bit 0 pwl(0 0 ${on}u 0 [expr {$on + 0.001}]u {vlogic} ${off}u {vlogic} [expr {$off + 0.001}]u 0)" \
            "rcode$bit ncode$bit code$bit 1k"
    }
    lappend lines ".tran 10n 200u uic" ".control" "save i(vcol)" "run" "let isink = -i(vcol)" \
        "echo \"bench bits\" > bits.txt"
    foreach bit {0 1 2 3 4 5} {
        set to [expr {125 + 15 * $bit}]
        lappend lines "meas tran bit$bit avg isink from=[expr {$to - 2}]u to=${to}u" \
            "echo \"bit $bit $&bit$bit\" >> bits.txt"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc model::simulate {name deck} {
    set path $name.sp
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $path >& $name.log} message]} {
        error "ngspice failed on $path: $message"
    }
    set channel [open $name.log]
    set log [read $channel]
    close $channel
    foreach pattern {{Timestep too small} {simulation(s) aborted} {Error}} {
        if {[string first $pattern $log] >= 0} {
            error "ngspice reported '$pattern' in $name.log"
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open model.log a]
    puts $channel [format "%-8s %6.1f s" $name $seconds]
    close $channel
}

proc model::measured {name bench} {
    figures::read_measured $name.txt $bench
}

proc model::main {} {
    global env root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set runner [file join $root model run_model.tcl]
    cd $env(SIGNOFF_DIR)
    file delete model.log

    # one ngspice thread, models binned by finger width
    set channel [open .spiceinit w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel

    # block runs, each parameter printed as its run ends
    set values {}
    simulate copier [copier_deck]
    lassign [copier [measured copier copier]] error8 error63 column
    dict set values copier_error_code8_pct $error8
    dict set values copier_error_code63_pct $error63
    figures::print copier_error_code8_pct $error8
    figures::print copier_error_code63_pct $error63

    simulate bits [bits_deck $column]
    foreach bit {0 1 2 3 4 5} current [bits [measured bits bits]] {
        dict set values dac_bit${bit}_ua $current
        figures::print dac_bit${bit}_ua $current
    }

    simulate droop [droop_deck]
    set rate [droop_rate [measured droop droop]]
    dict set values droop_pct_per_ms $rate
    figures::print droop_pct_per_ms $rate

    simulate monitor [monitor_deck]
    lassign [monitor_fit [measured monitor monitor]] gain offset
    dict set values monitor_gain $gain
    dict set values monitor_offset_ua $offset
    figures::print monitor_gain $gain
    figures::print monitor_offset_ua $offset

    write_parameters parameters.txt $values

    # model, then transistors at code 32
    if {![file readable $runner]} {
        error "no model runner at $runner"
    }
    if {[catch {exec tclsh $runner [file join $env(SIGNOFF_DIR) parameters.txt] 2> runner.log} text]} {
        error "the model failed: $text"
    }
    set outputs [read_outputs $text]
    simulate code32 [code32_deck]
    set transistors [code32 [measured code32 code32]]
    set predicted [dict get $outputs model_iled_code32_ua]

    figures::print iled_code32_ua $transistors
    figures::print model_iled_code32_ua $predicted
    figures::print error_code32_pct [agreement_pct $predicted $transistors]
    figures::print inl_lsb [dict get $outputs model_inl_lsb]
    figures::print dnl_lsb [dict get $outputs model_dnl_lsb]
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    set root [pwd]
    if {[catch model::main message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
