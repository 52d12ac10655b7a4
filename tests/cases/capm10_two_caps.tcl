# ---------------------------------------------------------------------------
# capm10_two_caps.tcl    one capacitor inside an n-well, one across its edge
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] capm10_draw.tcl]
begin capm10_two_caps
capacitor capm 0 0
capacitor capm 20 0
rect nwell -2 -2 25 12
finish
