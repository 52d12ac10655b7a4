#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# figures.tcl    bench figures from raw ngspice measures
# ---------------------------------------------------------------------------
# Usage: tclsh benches/figures.tcl BENCH FILE
# FILE holds the lines that a bench deck echoes ("key value ..."), or for the
# start-up bench the waveforms that it writes with wrdata. Each figure
# is printed as "name = number". Any missing, garbled or non-finite input is
# an error, so that a bench that measured nothing can never print a figure.

namespace eval figures {}

# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

proc figures::number {word} {
    if {![string is double -strict $word] || [string match -nocase *nan* $word]
        || [string match -nocase *inf* $word]} {
        error "not a finite number: '$word'"
    }
    return [expr {double($word)}]
}

# Records {key {numbers...}} of one bench; the first line names the bench.
proc figures::read_measured {path bench} {
    if {![file readable $path]} {
        error "no measures: $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "bench $bench"} {
        error "$path is not from bench $bench"
    }
    set records {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2} {
            error "unparsed line in $path: '$line'"
        }
        set values {}
        foreach word [lrange $words 1 end] {
            lappend values [number $word]
        }
        lappend records [list [lindex $words 0] $values]
    }
    return $records
}

proc figures::select {records key {count {}}} {
    set found {}
    foreach record $records {
        lassign $record name values
        if {$name eq $key} {
            if {$count ne {} && [llength $values] != $count} {
                error "record '$key' has [llength $values] values, not $count"
            }
            lappend found $values
        }
    }
    if {![llength $found]} {
        error "no '$key' record"
    }
    return $found
}

proc figures::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ---------------------------------------------------------------------------
# Arithmetic
# ---------------------------------------------------------------------------

proc figures::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample variance, n - 1 in the denominator.
proc figures::variance {values} {
    if {[llength $values] < 2} {
        error "a variance needs two values or more"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {$sum / ([llength $values] - 1)}]
}

# Signed relative error in percent.
proc figures::error_pct {measured reference} {
    if {$reference == 0} {
        error "reference current is zero"
    }
    return [expr {100.0 * ($measured - $reference) / $reference}]
}

# Magnitude of a relative change in percent, whatever its sign.
proc figures::change_pct {after before} {
    return [expr {abs([error_pct $after $before])}]
}

# The value of largest magnitude, returned with its sign.
proc figures::worst {values} {
    set chosen [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($chosen)} {
            set chosen $value
        }
    }
    return $chosen
}

# Phase margin from the loop-gain phase (degrees) at unity gain. The loop is
# negative feedback, so its phase starts near 0 and falls; any multiple of
# 360 degrees is taken out first.
proc figures::phase_margin {phase} {
    set wrapped [expr {fmod($phase, 360.0)}]
    if {$wrapped > 0} {
        set wrapped [expr {$wrapped - 360.0}]
    }
    return [expr {180.0 + $wrapped}]
}

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# state CHECK ROW WRITTEN_V ILED; supply IVDD IVDDL (source currents, negative
# when sourcing); ledavg ROW IAVG; vlogic V
proc figures::column {records} {
    set vlogic [lindex [select $records vlogic 1] 0 0]
    set on {}
    set states [select $records state 4]
    foreach state $states {
        lassign $state check row written current
        if {$check == 0} {
            lappend on $current
        }
    }
    if {[llength $on] != 16} {
        error "expected 16 pixels in check 0, found [llength $on]"
    }
    set average [mean $on]
    if {$average <= 0} {
        error "mean LED current is not positive"
    }

    # PWM: a pixel is on above half the mean on-current
    set errors 0
    foreach state $states {
        lassign $state check row written current
        set bit [expr {$written > 0.5 * $vlogic}]
        set lit [expr {$current > 0.5 * $average}]
        if {$bit != $lit} {
            incr errors
        }
    }
    if {[llength $states] != 64} {
        error "expected 64 pixel states, found [llength $states]"
    }

    # overhead: supply current less the LED currents
    lassign [lindex [select $records supply 2] 0] vdd_current logic_current
    set led_sum 0.0
    foreach record [select $records ledavg 2] {
        set led_sum [expr {$led_sum + [lindex $record 1]}]
    }
    set overhead [expr {-($vdd_current + $logic_current) - $led_sum}]

    print iled_code32_ua [expr {$average * 1e6}]
    print spread_var_pct2 [expr {[variance $on] / $average ** 2 * 1e4}]
    print pwm_errors $errors
    print overhead_ua [expr {$overhead * 1e6}]
}

# copier CODE VF IDAC ILED VSD_PROG VSD_DISP; settled CODE VF ILED_BEFORE ILED;
# write CODE WINDOW VDD DATA_BEFORE DATA_END DATA_B_BEFORE DATA_B_END Q_BEFORE
# Q_AFTER. Per code the error of largest magnitude over the forward voltages
# is printed, with its sign. Every LED reading must agree with the 1 us
# before it, and every write of the other row must swing data, data_b and
# that row's latch from rail to rail.
proc figures::copier {records} {
    set codes {}
    set figures {}
    foreach record [select $records copier 6] {
        lassign $record code vf dac led programming display
        set code [expr {int($code)}]
        if {$code ni $codes} {
            lappend codes $code
        }
        lappend errors($code) [error_pct $led $dac]
        dict set readings [list $code $vf] $led
        lappend figures [format "vsd_program_code%d_v" $code] $programming
        lappend figures [format "vsd_display_code%d_vf%.1f_v" $code $vf] $display
    }
    if {[lsort -integer $codes] ne {1 8 63}} {
        error "copier records for codes $codes, not 1, 8 and 63"
    }

    # readings settled: two windows in a row within 0.1 % of each other
    set checked {}
    foreach record [select $records settled 4] {
        lassign $record code vf before led
        set code [expr {int($code)}]
        set key [list $code $vf]
        if {![dict exists $readings $key] || [dict get $readings $key] != $led} {
            error "settled record for code $code at $vf V matches no reading"
        }
        if {abs([error_pct $before $led]) > 0.1} {
            error "LED current at code $code and $vf V still moves: $before then $led"
        }
        dict set checked $key 1
    }
    if {[dict size $checked] != [dict size $readings]} {
        error "[dict size $checked] of [dict size $readings] readings checked for settling"
    }

    # writes of the other row: both lines swing, the latch takes the new level
    set windows {}
    foreach record [select $records write 9] {
        lassign $record code window supply data_before data_end data_b_before data_b_end q_before q_after
        set code [expr {int($code)}]
        set window [expr {int($window)}]
        if {$supply <= 0} {
            error "no supply at the write of code $code, window $window"
        }
        set data_swing [expr {$data_end - $data_before}]
        set data_b_swing [expr {$data_b_end - $data_b_before}]
        if {abs($data_swing) < 0.95 * $supply || abs($data_b_swing) < 0.95 * $supply
            || $data_swing * $data_b_swing > 0} {
            error "data and data_b do not swing by the supply at the write of code $code, window $window"
        }
        set written [expr {$data_end > 0.5 * $supply}]
        set before [expr {$q_before > 0.5 * $supply}]
        set after [expr {$q_after > 0.5 * $supply}]
        if {abs($q_after - $q_before) < 0.9 * $supply || $after != $written || $before == $written} {
            error "the other row's latch does not flip at the write of code $code, window $window"
        }
        dict set windows [list $code $window] 1
    }
    foreach code $codes {
        foreach window {0 1} {
            if {![dict exists $windows [list $code $window]]} {
                error "no write of the other row in window $window of code $code"
            }
        }
    }

    foreach {name value} $figures {
        print $name $value
    }
    foreach code $codes {
        print error_code${code}_pct [worst $errors($code)]
    }
}

# copier CODE IDAC ILED, one pixel for each code, as the tile prints them;
# code 8 must be there
proc figures::tile {records} {
    set errors {}
    foreach record [select $records copier 3] {
        lassign $record code dac led
        set code [expr {int($code)}]
        if {[dict exists $errors $code]} {
            error "two copier records for code $code"
        }
        dict set errors $code [error_pct $led $dac]
    }
    if {![dict exists $errors 8]} {
        error "no copier record for code 8"
    }
    dict for {code value} $errors {
        print error_code${code}_pct $value
    }
}

# settling I_SHORT I_LONG: code 8 after a 15 us row and after a 150 us row
proc figures::settling {records} {
    lassign [lindex [select $records settling 2] 0] short long
    print error_code8_pct [error_pct $short $long]
}

# recovery CODE I_SHORT I_LONG; col COL_PRE_SHORT COL_END_SHORT COL_PRE_LONG
# COL_END_LONG: code N in a 15 us row and in a 150 us row, both after a code 63
# row. The long row's col before its gate sample is the final gate voltage,
# against which the short row's precharge and sample are printed in mV.
proc figures::recovery {records} {
    lassign [lindex [select $records recovery 3] 0] code short long
    lassign [lindex [select $records col 4] 0] pre_short end_short pre_long end_long
    if {$code < 1 || $code > 63 || $code != int($code)} {
        error "not a DAC code: $code"
    }
    print code [expr {int($code)}]
    print error_pct [error_pct $short $long]
    print precharge_error_mv [expr {1e3 * ($pre_short - $end_long)}]
    print sample_error_mv [expr {1e3 * ($end_short - $end_long)}]
}

# code CODE I_COL I_REP NBIAS: the DAC's output current at each code with col
# and rep held at a fixed voltage. Each code's error against CODE times the
# 31.25 nA LSB is printed, and a carry counts as non-monotonic when the upper
# code's current does not exceed the lower one's.
proc figures::dac_codes {records} {
    set lsb [expr {1e-6 / 32}]
    set currents {}
    foreach record [select $records code 4] {
        lassign $record code col rep nbias
        if {$code != int($code) || $code < 1 || $code > 63} {
            error "not a DAC code: $code"
        }
        set code [expr {int($code)}]
        if {[dict exists $currents $code]} {
            error "code $code read twice"
        }
        dict set currents $code $col
    }
    foreach code {1 2 3 4 7 8 15 16 31 32 63} {
        if {![dict exists $currents $code]} {
            error "no reading at code $code"
        }
    }

    # a run that lost its bias shows a full-scale current far from 1.97 uA
    set full [dict get $currents 63]
    if {abs($full / (63 * $lsb) - 1.0) > 0.2} {
        error "code 63 current [format %.4g $full] A is not within 20 % of 63 LSB"
    }

    set errors {}
    foreach code {1 2 4 8 16 32 63} {
        set error [error_pct [dict get $currents $code] [expr {$code * $lsb}]]
        print error_code${code}_pct $error
        lappend errors $error
    }
    print worst_error_pct [worst $errors]
    set total 0
    foreach {lower upper} {1 2 3 4 7 8 15 16 31 32} {
        set flat [expr {[dict get $currents $upper] <= [dict get $currents $lower]}]
        print nonmonotonic_$upper $flat
        incr total $flat
    }
    print nonmonotonic $total
}

# dv DV; supply CODE VF I_BEFORE I_DOWN I_UP; vsd CODE VF VSD_BEFORE VSD_DOWN
# VSD_UP: the LED current of a held pixel before its supply moves, after it
# has fallen by DV and after it has risen by DV. Codes 1, 8, 32 and 63 at
# 3.0 V and code 63 at 3.5 V must each be there once. For each the change of
# largest magnitude over the two signs is printed, with its sign.
proc figures::supply {records} {
    set dv [lindex [select $records dv 1] 0 0]
    if {$dv <= 0} {
        error "supply step $dv V is not positive"
    }
    set cases {}
    foreach record [select $records supply 5] {
        lassign $record code vf before down up
        set name [supply_case $code $vf]
        if {[dict exists $cases $name]} {
            error "supply case $name read twice"
        }
        if {$before <= 0} {
            error "LED current of $name before the step is not positive"
        }
        dict set cases $name [list [error_pct $down $before] [error_pct $up $before]]
    }
    set margins {}
    foreach record [select $records vsd 5] {
        lassign $record code vf before down up
        dict set margins [supply_case $code $vf] [list $before $down $up]
    }
    set names {code1 code8 code32 code63 code63_vf35}
    foreach name $names {
        if {![dict exists $cases $name]} {
            error "no supply record for $name"
        }
        if {![dict exists $margins $name]} {
            error "no vsd record for $name"
        }
    }
    set worst_all {}
    foreach name $names {
        lassign [dict get $cases $name] down up
        lassign [dict get $margins $name] vsd_before vsd_down vsd_up
        print change_${name}_down_pct $down
        print change_${name}_up_pct $up
        print change_${name}_pct [worst [list $down $up]]
        print vsd_${name}_v $vsd_before
        print vsd_${name}_down_v $vsd_down
        lappend worst_all $down $up
    }
    print dv_v $dv
    print change_pct [worst $worst_all]
}

# The name of a supply case: code63_vf35 for code 63 at 3.5 V, codeN at 3.0 V.
proc figures::supply_case {code vf} {
    if {$code != int($code) || $code < 1 || $code > 63} {
        error "not a DAC code: $code"
    }
    set code [expr {int($code)}]
    if {abs($vf - 3.0) < 1e-6} {
        return code$code
    }
    if {abs($vf - 3.5) < 1e-6 && $code == 63} {
        return code63_vf35
    }
    error "no supply case for code $code at $vf V"
}

# offset CODE OFFSET_V IDAC ILED; col CODE OFFSET_V COL_PRE COL_SAMPLE: the
# copier error of a pixel programmed with its supply OFFSET_V from the column
# edge's. Codes 1 and 8 must each be there below, at and above the edge's
# supply. The change against no offset, and col's precharge against its
# sampled level, are printed as well.
proc figures::offset {records} {
    set errors {}
    set step {}
    foreach record [select $records offset 4] {
        lassign $record code shift dac led
        set side [offset_side $code $shift]
        if {$side ne "equal"} {
            if {$step eq {}} {
                set step [expr {abs($shift)}]
            } elseif {abs(abs($shift) - $step) > 1e-9} {
                error "offsets of [format %g $step] V and [format %g [expr {abs($shift)}]] V in one run"
            }
        }
        set key [list [expr {int($code)}] $side]
        if {[dict exists $errors $key]} {
            error "offset case $key read twice"
        }
        dict set errors $key [error_pct $led $dac]
    }
    set levels {}
    foreach record [select $records col 4] {
        lassign $record code shift pre sample
        dict set levels [list [expr {int($code)}] [offset_side $code $shift]] [list $pre $sample]
    }
    foreach code {1 8} {
        foreach side {low equal high} {
            if {![dict exists $errors [list $code $side]]} {
                error "no offset record for code $code, supply $side"
            }
            if {![dict exists $levels [list $code $side]]} {
                error "no col record for code $code, supply $side"
            }
        }
    }
    foreach code {1 8} {
        set base [dict get $errors [list $code equal]]
        foreach side {low equal high} {
            set error [dict get $errors [list $code $side]]
            lassign [dict get $levels [list $code $side]] pre sample
            print error_code${code}_${side}_pct $error
            print precharge_code${code}_${side}_mv [expr {1e3 * ($pre - $sample)}]
            if {$side ne "equal"} {
                print shift_code${code}_${side}_pct [expr {$error - $base}]
            }
        }
    }
    print offset_mv [expr {1e3 * $step}]
}

# low, equal or high: the pixel's supply against the column edge's.
proc figures::offset_side {code shift} {
    if {$code != 1 && $code != 8} {
        error "not an offset code: $code"
    }
    if {abs($shift) < 1e-9} {
        return equal
    }
    return [expr {$shift < 0 ? "low" : "high"}]
}

# droop CASE I_START I_END, for the LED held on and held off
proc figures::droop {records} {
    set changes {}
    foreach record [select $records droop 3] {
        lassign $record case start end
        lappend changes [change_pct $end $start]
    }
    if {[llength $changes] != 2} {
        error "expected two droop records, found [llength $changes]"
    }
    print droop_pct [tcl::mathfunc::max {*}$changes]
}

# vf I_2V5 I_3V5
proc figures::vf {records} {
    lassign [lindex [select $records vf 2] 0] low high
    print change_pct [change_pct $high $low]
}

# monitor POINT VTEST IMON IPIXEL; display POINT CODE IDISPLAY. Every point is
# printed, the worst last, and then each reading against the display current
# of its point, which must be there for codes 8 and 63.
proc figures::monitor {records} {
    set errors {}
    set readings {}
    foreach record [select $records monitor 4] {
        lassign $record point vtest mon pixel
        lappend errors [error_pct $mon $pixel]
        dict set readings [expr {int($point)}] $mon
    }

    set display_errors {}
    set points {}
    set codes {}
    foreach record [select $records display 3] {
        lassign $record point code current
        set point [expr {int($point)}]
        if {![dict exists $readings $point]} {
            error "display current for point $point, which has no reading"
        }
        if {$point in $points} {
            error "two display currents for point $point"
        }
        lappend points $point
        lappend codes [expr {int($code)}]
        lappend display_errors [error_pct [dict get $readings $point] $current]
    }
    foreach code {8 63} {
        if {$code ni $codes} {
            error "no display current at code $code"
        }
    }

    foreach value $errors {
        print error_pct $value
    }
    print worst_error_pct [worst $errors]
    foreach value $display_errors {
        print display_error_pct $value
    }
    print worst_display_error_pct [worst $display_errors]
}

# done TDONE; reading K TON TOFF IMON; pixel K ROW VSELECT IPIXEL. Each of the
# sixteen readings is compared with the pixel whose mon_sel_b is low during
# it, and every row must be read exactly once.
proc figures::testmode {records} {
    set done [lindex [select $records done 1] 0 0]
    set readings [select $records reading 4]
    if {[llength $readings] != 16} {
        error "[llength $readings] readings, not 16"
    }
    set selects {}
    foreach record [select $records pixel 4] {
        lassign $record reading row vselect current
        dict set selects [expr {int($reading)}] [expr {int($row)}] [list $vselect $current]
    }

    set errors {}
    set count 0
    set read {}
    set previous 0.0
    set index 0
    foreach record $readings {
        lassign $record reading on off mon
        set reading [expr {int($reading)}]
        if {$reading != [incr index]} {
            error "reading $reading out of order"
        }
        if {$on <= $previous || $off <= $on} {
            error "reading $reading has no strobe of its own"
        }
        set previous $off
        if {![dict exists $selects $reading] || [dict size [dict get $selects $reading]] != 16} {
            error "reading $reading does not list sixteen pixels"
        }
        set pixels [dict get $selects $reading]
        set highest [tcl::mathfunc::max {*}[lmap {row pair} $pixels {lindex $pair 0}]]
        set chosen {}
        dict for {row pair} $pixels {
            if {[lindex $pair 0] < 0.5 * $highest} {
                lappend chosen $row
            }
        }
        if {[llength $chosen] != 1} {
            error "reading $reading selects [llength $chosen] pixels"
        }
        set row [lindex $chosen 0]
        if {$row in $read} {
            error "row $row read twice"
        }
        lappend read $row
        set value [error_pct $mon [lindex [dict get $pixels $row] 1]]
        lappend errors $value
        if {abs($value) > 1.0} {
            incr count
        }
    }
    if {$done <= $previous} {
        error "done rises before the last reading ends"
    }
    print errors $count
    print worst_error_pct [worst $errors]
}

# loop CASE UNITY_GAIN_HZ PHASE_DEG; the lowest margin over the cases
proc figures::loop {records} {
    set margins {}
    foreach record [select $records loop 3] {
        lassign $record case frequency phase
        if {$frequency <= 0} {
            error "loop case $case has no unity-gain frequency"
        }
        lappend margins [phase_margin $phase]
    }
    print phase_margin_deg [tcl::mathfunc::min {*}$margins]
}

# startup: waveforms from wrdata with a header, columns time, then vdd_fast,
# idac_fast, vdd_slow and idac_slow (the DAC's sink current, positive)
proc figures::read_waves {path} {
    if {![file readable $path]} {
        error "no waveforms: $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "unparsed line in $path: '$line'"
        }
        foreach name $names word $words {
            dict lappend columns $name [number $word]
        }
    }
    foreach name {time vdd_fast idac_fast vdd_slow idac_slow} {
        if {![dict exists $columns $name]} {
            error "no column '$name' in $path"
        }
    }
    set times [dict get $columns time]
    if {[llength $times] < 3} {
        error "too few samples in $path"
    }
    set previous -Inf
    foreach time $times {
        if {$time < $previous} {
            error "time runs backwards at $time in $path"
        }
        set previous $time
    }
    return $columns
}

# End of the ramp: the first sample at the supply's final value.
proc figures::ramp_end {times supply} {
    set final [lindex $supply end]
    if {$final <= 0} {
        error "the supply does not rise"
    }
    if {[lindex $supply 0] > 0.01 * $final} {
        error "the supply does not start from 0 V"
    }
    foreach time $times value $supply {
        if {$value >= $final * (1 - 1e-4)} {
            return $time
        }
    }
}

# Time from the ramp's end until the current stays within band (relative) of
# its value at the end of the run; the crossing is interpolated. The last
# fifth of the run must already lie within a tenth of the band.
proc figures::settle_time {times current start band} {
    set final [lindex $current end]
    if {$final <= 0} {
        error "the settled DAC current is not positive"
    }
    set tail [expr {[lindex $times end] - 0.2 * ([lindex $times end] - [lindex $times 0])}]
    foreach time $times value $current {
        if {$time >= $tail && abs($value - $final) > 0.1 * $band * $final} {
            error "the DAC current has not settled by the end of the run"
        }
    }

    set limit [expr {$band * $final}]
    for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
        set value [lindex $current $index]
        if {abs($value - $final) > $limit} {
            break
        }
    }
    if {$index < 0} {
        return 0.0
    }
    set inside [lindex $current [expr {$index + 1}]]
    set edge [expr {$value > $final ? $final + $limit : $final - $limit}]
    set before [lindex $times $index]
    set after [lindex $times [expr {$index + 1}]]
    set crossing [expr {$before + ($after - $before) * ($value - $edge) / ($value - $inside)}]
    return [expr {max(0.0, $crossing - $start)}]
}

# settle and peak for each ramp; the worse settling time is the figure
proc figures::startup {columns} {
    set times [dict get $columns time]
    set settles {}
    set peaks {}
    foreach ramp {fast slow} {
        set current [dict get $columns idac_$ramp]
        set start [ramp_end $times [dict get $columns vdd_$ramp]]
        lappend settles [settle_time $times $current $start 0.005]
        lappend peaks [tcl::mathfunc::max {*}$current]
    }
    foreach ramp {fast slow} settle $settles peak $peaks {
        print settle_${ramp}_us [expr {$settle * 1e6}]
        print peak_${ramp}_ua [expr {$peak * 1e6}]
    }
    print settle_us [expr {[tcl::mathfunc::max {*}$settles] * 1e6}]
    print peak_ua [expr {[tcl::mathfunc::max {*}$peaks] * 1e6}]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "figures.tcl"} {
    lassign $argv bench path
    set benches {column copier tile settling recovery dac_codes supply offset droop vf monitor testmode loop startup}
    if {[llength $argv] != 2 || $bench ni $benches} {
        puts stderr "usage: figures.tcl [join $benches |] FILE"
        exit 2
    }
    if {$bench eq "startup"} {
        set script {figures::startup [figures::read_waves $path]}
    } else {
        set script {figures::$bench [figures::read_measured $path $bench]}
    }
    if {[catch $script message]} {
        puts stderr "figures.tcl $bench: $message"
        exit 1
    }
}
