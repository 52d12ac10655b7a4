# ---------------------------------------------------------------------------
# capm10_island.tcl    metal 1 island wholly under a capacitor
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] capm10_draw.tcl]
begin capm10_island
capacitor capm 0 0
rect metal1 4 4 6 6
finish
