# ---------------------------------------------------------------------------
# capm10_nwell_edge.tcl    capacitor across an n-well edge
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] capm10_draw.tcl]
begin capm10_nwell_edge
capacitor capm 0 0
rect nwell -2 -2 5 12
finish
