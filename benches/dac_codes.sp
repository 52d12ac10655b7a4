biolux-column: DAC output at the major carries, bias and DAC alone
* ---------------------------------------------------------------------------
* dac_codes.sp    static DAC current at codes 1 to 63
* ---------------------------------------------------------------------------
* col and rep are held at 3.5 V, the middle of the column's 2.3 V to 4.6 V
* range. Each code is an operating point of its own, so no reading carries
* the settling of the one before it.

.param vlogic=1.8
.param vcol=3.5

* ---------------------------------------------------------------------------
* Supplies, reference and inputs
* ---------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vsupply_logic vddl 0 {vlogic}
vsupply_ref nref 0 {vdd}
iref nref iref 1u

vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0

vcol col 0 {vcol}
vrep rep 0 {vcol}

* ---------------------------------------------------------------------------
* Bias and DAC
* ---------------------------------------------------------------------------

xbias vdd 0 iref nbias ncasc ntail vcas bias
xdac vdd vddl 0 code0 code1 code2 code3 code4 code5 nbias ncasc col rep current_dac

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

.csparam vlogic={vlogic}

.control
echo "bench dac_codes" > measured.txt
foreach code 1 2 3 4 7 8 15 16 31 32 63
  let remaining = $code
  foreach bit 0 1 2 3 4 5
    let level = vlogic*(remaining - 2*floor(remaining/2))
    let remaining = floor(remaining/2)
    alter vcode$bit dc = $&level
  end
  op
  let icol = -i(vcol)
  let irep = -i(vrep)
  let vnbias = v(nbias)
  echo "code $code $&icol $&irep $&vnbias" >> measured.txt
end
.endc
