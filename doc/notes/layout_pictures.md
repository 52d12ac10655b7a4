# Layout pictures from Magic come out blank

## Failure

Magic's `plot pnm`, run with `-dnull` on the built pixel, wrote a
1000 by 1027 image with nothing drawn in it.

## Cause

Without a display Magic loads no display styles, so no layer has a colour
to plot.

## Fix

layout/pictures.tcl renders the built GDS with KLayout in batch mode and the
kit's own layer colours (sky130A.lyp), and installs KLayout from Debian where
it is missing. `make pictures` writes build/layout/pixel.png and
build/layout/pixel_tile.png.
