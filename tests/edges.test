# ---------------------------------------------------------------------------
# edges.test    table of the row-strobe edge sweep
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches edges.tcl]
set cases [file join $root tests cases]
set values [edges::read_values [file join $cases edges_values.csv]]

test edges-every-case "twenty-five cases, missing runs listed as failed" -body {
    set rows [lrange [split [edges::table $values] \n] 2 end]
    list [llength $rows] [llength [lsearch -all $rows "*no value*"]]
} -result {25 14}

test edges-columns "codes 8, 63 and 1 in that order" -body {
    regsub -all { +} [lindex [split [edges::table $values] \n] 0] { }
} -result {| Edge (ns) | Corner | Code 8 error (%) | Code 8 within | Code 63 error (%) | Code 63 within | Code 1 error (%) | Code 1 within |}

test edges-within "a value outside -3..3 % is marked" -body {
    set rows [lmap row [split [edges::table $values] \n] {regsub -all { +} $row { }}]
    list [lindex $rows [lsearch $rows "| 5 | ff |*"]] [lindex $rows [lsearch $rows "| 1 | fs |*"]]
} -result {{| 5 | ff | -3.500 | no | 0.100 | yes | 2.900 | yes |} {| 1 | fs | 0.410 | yes | 0.240 | yes | 3.200 | no |}}

test edges-largest "largest edge time passing at every corner, for each set of rows" -body {
    list [edges::largest_passing $values $edges::locked] [edges::largest_passing $values copier_code1]
} -result {1 {}}

test edges-document "both verdicts, and the pixel named as extracted" -body {
    set text [edges::document $values "signoff sim" "today"]
    set text [string map {\n " "} $text]
    list [string match "*codes 8 and 63 stays within -3 to 3 % at every corner is 1 ns.*" $text] \
        [string match "*No edge time keeps the error at code 1 within*" $text] \
        [string match "*pixel's extracted layout*" $text]
} -result {1 1 1}

test edges-wrap "a paragraph in lines of at most 76 characters, no word lost" -body {
    set text [string repeat "word " 40]
    set lines [split [edges::wrap $text] \n]
    list [llength $lines] [tcl::mathfunc::max {*}[lmap line $lines {string length $line}]] \
        [llength [regexp -all -inline {\S+} [join $lines " "]]]
} -result {3 74 40}

test edges-garbled "a garbled value is an error" -body {
    edges::read_values [file join $cases edges_garbled.csv]
} -returnCodes error -match glob -result "not a number*"

cleanupTests
