# ---------------------------------------------------------------------------
# capm10_in_nwell.tcl    capacitor wholly inside an n-well
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] capm10_draw.tcl]
begin capm10_in_nwell
capacitor capm 0 0
rect nwell -2 -2 12 12
finish
