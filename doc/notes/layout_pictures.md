# Layout pictures from Magic come out blank

## Failure

Magic's `plot pnm`, run with `-dnull` on the built pixel, wrote a
1000 by 1027 image with nothing drawn in it.

## Cause

Not found. Magic takes each layer's plot colour from its display styles,
which a run without a display may not load, but this was not pursued.

## Fix

layout/pictures.tcl renders the built GDS with KLayout in batch mode and the
kit's own layer colours (sky130A.lyp), and installs KLayout from Debian where
it is missing. `make pictures` writes build/layout/pixel.png and
build/layout/pixel_tile.png.
