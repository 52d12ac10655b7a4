# ---------------------------------------------------------------------------
# capm10_split_plate.tcl    metal 1 plate in two halves from two cells
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] capm10_draw.tcl]
begin capm10_split_plate
capacitor capm 0 0
subcell half {
    rect metal1 -1 -1 5 11
}
rect metal1 5 -1 11 11
finish
