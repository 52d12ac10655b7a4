# ---------------------------------------------------------------------------
# capm10_lines.tcl    poly and metal 1 lines under part of a capacitor
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] capm10_draw.tcl]
begin capm10_lines
capacitor capm 0 0
rect poly -2 4.8 6 5.2
rect metal1 -2 2 12 2.5
finish
