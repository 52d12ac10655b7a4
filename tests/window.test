# ---------------------------------------------------------------------------
# window.test    reading and derivation of the write window
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches window.tcl]
set cases [file join $root tests cases]

# the sweep of the case tables
set window::points {1 2.5 2.8 3.0 5 13.55 13.6 14.6}

proc case {name} {
    return [file join $::cases $name]
}

proc rounded {values} {
    return [lmap value $values {format %.3f $value}]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

test window-run-known "error, drift and slowest data edge of one run" -body {
    set record [window::read_run [case window_run_known.txt]]
    rounded [window::judge $record tt 1 2.9]
} -result {1.000 0.016 2.000}

test window-run-short "a record short of a measure is a failed run" -body {
    window::judge [window::read_run [case window_run_short.txt]] tt 1 2.9
} -result {failed {no complete record}}

test window-run-missing "a run without measures is a failed run" -body {
    window::judge [window::read_run [case window_run_absent.txt]] tt 1 2.9
} -result {failed {no complete record}}

test window-run-unwritten "a write that left the other latch alone fails" -body {
    window::judge [window::read_run [case window_run_unwritten.txt]] tt 8 13.6
} -result {failed {other row's latch not as written}}

test window-run-garbled "a garbled value is an error" -body {
    window::read_run [case window_run_garbled.txt]
} -returnCodes error -match glob -result "not a finite number*"

test window-run-other-bench "a file of another bench is an error" -body {
    window::read_run [case copier_known.txt]
} -returnCodes error -match glob -result "*is not from bench window"

test window-run-mismatch "a record of another case is an error" -body {
    window::judge [window::read_run [case window_run_known.txt]] tt 8 2.9
} -returnCodes error -match glob -result "record of code 1*"

test window-run-name "corner, code and write time from a run folder" -body {
    list [window::run_case ff_code_8.0_write_at_13.575u] [window::run_case tt_code_1.0_write_at_3.0u]
} -result {{ff 8 13.575} {tt 1 3}}

test window-run-name-garbled "a folder of another bench is an error" -body {
    window::run_case tt_code_1.0
} -returnCodes error -match glob -result "*is not a window run"

test window-collect "a case without a run is failed, the rest judged" -setup {
    set saved [list $window::corners $window::codes $window::points]
    set window::corners {tt}
    set window::codes {1}
    set window::points {2.9}
    set folder [makeDirectory window_runs]
    file mkdir [file join $folder tt_code_1.0_write_at_2.9u]
    file copy [case window_run_known.txt] [file join $folder tt_code_1.0_write_at_2.9u measured.txt]
} -body {
    lmap line [window::collect $folder] {
        expr {[lindex $line 3] eq "failed" ? $line : [list {*}[lrange $line 0 2] {*}[rounded [lrange $line 3 5]]]}
    }
} -cleanup {
    removeDirectory window_runs
    lassign $saved window::corners window::codes window::points
} -result {{tt 1 2.9 1.000 0.016 2.000} {tt 1 100 failed {no run}}}

test window-collect-stranger "a run outside the sweep is an error" -setup {
    set saved [list $window::corners $window::codes $window::points]
    set window::corners {tt}
    set window::codes {1}
    set window::points {2.9}
    set folder [makeDirectory window_runs]
    file mkdir [file join $folder ss_code_1.0_write_at_2.9u]
} -body {
    window::collect $folder
} -cleanup {
    removeDirectory window_runs
    lassign $saved window::corners window::codes window::points
} -returnCodes error -match glob -result "runs outside the sweep*"

test window-collect-empty "no runs at all is an error" -body {
    window::collect [file join $cases no_such_folder]
} -returnCodes error -match glob -result "no runs in*"

# ---------------------------------------------------------------------------
# Table and derivation
# ---------------------------------------------------------------------------

set known [window::added [window::read_table [case window_table_known.txt]]]

test window-added "added error is the error less the reference's" -body {
    rounded [list [dict get $known {ff 1 3}] [dict get $known {ss 1 13.55}] [dict get $known {tt 8 5}]]
} -result {-0.400 0.350 0.100}

test window-edges-every "edges over every corner, a negative excess included" -body {
    window::edges $known $window::corners
} -result {3.06 13.6}

test window-edges-corner "edges at one corner" -body {
    list [window::edges $known tt] [window::edges $known ff] [window::edges $known ss]
} -result {{3.26 13.55} {3.06 13.55} {3.26 13.6}}

test window-edges-reordered "lines in the other order give the same edges" -body {
    set reordered [window::added [window::read_table [case window_table_reordered.txt]]]
    list [window::edges $reordered $window::corners] [window::edges $reordered tt]
} -result {{3.06 13.6} {3.26 13.55}}

test window-writes "writes of other rows in each part" -body {
    list [window::writes 3.06 13.6] [window::writes 3.26 13.55] [window::writes 3.1 14.6]
} -result {{8 3} {9 3} {9 0}}

test window-narrower "the window one swept point narrower at each end" -body {
    list [window::narrower 3.06 13.6] [window::narrower 1.26 14.6]
} -result {{2.76 14.6} {{} {}}}

test window-narrower-unswept "edges that are not swept points are an error" -body {
    window::narrower 3.1 13.6
} -returnCodes error -match glob -result "*not swept points"

test window-failed-narrows "a failed run ends its part and is listed" -body {
    set table [window::read_table [case window_table_failed.txt]]
    set added [window::added $table]
    list [window::edges $added $window::corners] [window::edges $added tt] \
        [dict get $added {tt 1 2.8}] [dict get $added {sf 8 13.6}] [window::failures $table]
} -result {{2.76 13.6} {2.76 13.55} failed failed {{- sf, code 8, write at 100 us: no complete record} {- tt, code 1, write at 2.8 us: no run}}}

test window-document-failed "the document lists failed runs" -body {
    set text [window::document [window::read_table [case window_table_failed.txt]] command date "1 min 0 s"]
    list [regexp {tt, code 1, write at 2\.8 us: no run} $text] [regexp {\| 2\.800 +\| 3\.060 +\| failed } $text] \
        [regexp {up to 2\.760 us and from\s+13\.600 us, with data changing from 13\.550 us\. This gives\s+10 writes} $text]
} -result {1 1 1}

test window-table-garbled "a garbled value is an error" -body {
    window::read_table [case window_table_garbled.txt]
} -returnCodes error -match glob -result "not a finite number*"

test window-table-missing "a missing table is an error" -body {
    window::read_table [case window_table_absent.txt]
} -returnCodes error -match glob -result "no error table*"

test window-all-within "a sweep with no point outside the budget gives no edge" -body {
    set flat [dict map {case value} $known {expr {$value eq "failed" ? $value : 0.0}}]
    window::edges $flat $window::corners
} -returnCodes error -match glob -result "*has no edge"

cleanupTests
