# ---------------------------------------------------------------------------
# capm10_flush.tcl    local interconnect of exactly the capacitor's area
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] capm10_draw.tcl]
begin capm10_flush
capacitor capm 0 0
rect locali 0 0 10 10
finish
