# ---------------------------------------------------------------------------
# capm10_touching.tcl    shapes that touch the capacitor's edges only
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] capm10_draw.tcl]
begin capm10_touching
capacitor capm 0 0
rect metal1 10 2 12 8
rect poly -2 -2 0 0
rect nwell 0 10 10 12
rect ndiffusion 2 -2 8 0
finish
