# ---------------------------------------------------------------------------
# capm10_plate.tcl    capacitor wholly over a metal 1 plate
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] capm10_draw.tcl]
begin capm10_plate
capacitor capm 0 0
rect metal1 -1 -1 11 11
finish
