# Pixel first draw: metal 1 notches and the MIM's keep-out

## Failure

Magic's full rules found two faults in the first draw of the pixel.

- Metal 1 spacing (met1.2). The vss strap from the substrate tap and the vdd
  strap under the latch pull-ups were drawn narrower than the pair of contact
  strips that they joined, which left 0.05 um to 0.09 um notches against the
  devices' own source and drain strips.
- MiM spacing to unrelated metal 3 (capm.11). The metal 3 landing that takes
  the top plate (g) down to the source's gate sat 0.7 um below the MIM.

## Cause

The first is a drawing slip. The second is a rule that the plan did not
budget: the kit keeps unrelated metal 3 1.34 um from the MIM, which is more
than the 0.3 um metal 3 spacing.

## Fix

The vss strap now spans both contact strips, and the vdd strap runs between
them with 0.19 um on each side. The top plate's landing moved 0.65 um down,
between the top row line (mon_sel_b) and the MIM, which leaves 0.35 um to the
row line and 1.35 um to the MIM. The rule is what fixes the five row lines
below the capacitor, as the pixel layout note describes.
