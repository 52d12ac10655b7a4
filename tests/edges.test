# ---------------------------------------------------------------------------
# edges.test    table of the row-strobe edge sweep
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches edges.tcl]
set cases [file join $root tests cases]
set values [edges::read_values [file join $cases edges_values.csv]]

test edges-every-case "twenty cases, missing runs listed as failed" -body {
    set rows [lrange [split [edges::table $values] \n] 2 end]
    list [llength $rows] [llength [lsearch -all $rows "*no value*"]]
} -result {20 9}

test edges-within "a value outside -3..3 % is marked" -body {
    set rows [lmap row [split [edges::table $values] \n] {regsub -all { +} $row { }}]
    lindex $rows [lsearch $rows "| 5 | ff |*"]
} -result {| 5 | ff | -3.500 | no | 0.100 | yes |}

test edges-largest "largest edge time passing at every corner" -body {
    edges::largest_passing $values
} -result 1

test edges-garbled "a garbled value is an error" -body {
    edges::read_values [file join $cases edges_garbled.csv]
} -returnCodes error -match glob -result "not a number*"

cleanupTests
