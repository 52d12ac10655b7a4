# ---------------------------------------------------------------------------
# capm10_no_cap.tcl    wiring with no capacitor
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] capm10_draw.tcl]
begin capm10_no_cap
rect nwell 0 0 10 10
rect metal1 2 2 8 8
finish
