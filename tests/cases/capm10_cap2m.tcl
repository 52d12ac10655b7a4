# ---------------------------------------------------------------------------
# capm10_cap2m.tcl    cap2m across diffusion, tap and local interconnect
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] capm10_draw.tcl]
begin capm10_cap2m
capacitor cap2m 0 0
rect ndiffusion -2 1 3 2
rect psubstratepdiff 7 -2 8 3
rect locali -1 8 11 8.5
finish
