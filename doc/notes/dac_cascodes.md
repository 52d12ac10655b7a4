# DAC cascodes: impact ionization and drifting off branches

## Failures

- With the cascode bodies on vss, the col current rose 3 % as col moved from
  2.3 V to 4.6 V (unit runs of the DAC and bias, schematic).
- The source of each bit's off cascode drifted up towards col at 70 C. After
  a code 63 row, code 8 then carried a slow +1.3 % tail, and switching from
  the drifted level pulled ncasc down for about 20 us.
- Units of W 1 um, L 8 um sit on model bin edges, and the kit scales a corner's
  threshold shift by the device's total width, so fingered units did not
  scale with the code at sf and fs.

## Causes and fixes

- Impact ionization under the cascode, lifted by body effect. Each cascode's
  body is tied to its own source, which needs an isolated p-well (deep
  n-well) for every cascode in the layout. The well's leakage and capacitance
  are not in the schematic yet.
- Nothing held the off cascode's source. A small PMOS clamp on each off side
  holds it, and ncasc has a MIM decoupling capacitor of about 4 pF.
- The unit is W 4 um, L 10 um a finger. Codes 8 and 63 then scale within
  0.7 % at every corner in the unit runs.
- The benches rely on ngspice's `ngbehavior=hsa`, which signoff sets and which
  picks the model bin from the finger width. Without it fingered devices are
  binned by their total width.
