* ---------------------------------------------------------------------------
* led.spice    GaN micro-LED bench model
* ---------------------------------------------------------------------------
* After table 10.1 of the thesis on GaN LED microdisplay drive circuits.
* The activation energy eg = vf - 0.125 V makes the diode's saturation current
* follow the simulation temperature so that the forward voltage at 1.00 uA is
* vf at any temperature (0.125 V is the drop on rs at 1.00 uA).

.subckt led anode cathode vf=3.0
.param rs=125k cp=85f nid=3.6 iset=1u tnom_k=300.15
.param eg={vf - iset*rs}
.param is0={iset*exp(-eg/(nid*8.617333e-5*tnom_k))}
d1 junction cathode dled
r1 anode junction {rs}
c1 anode cathode {cp}
.model dled d is={is0} n={nid} eg={eg} xti=0 tnom=27 rs=0 cjo=0 bv=100
.ends led
