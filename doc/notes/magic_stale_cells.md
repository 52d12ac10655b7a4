# Layout script reopens the last run's cells

## Failure

After the first fixes to layout/pixel.tcl, Magic's DRC still reported the
metal 1 spacing error and the MIM spacing error at the shapes that the fixes
had moved.

## Cause

`load pixel` opens build/layout/pixel.mag when that file exists, so the
script painted its shapes over the cell that the previous run had saved. Old
and new shapes were both in the GDS.

## Fix

pixel.tcl deletes every .mag in build/layout before it draws, and
pixel_tile.tcl deletes pixel_tile.mag. `make layout` also removes each GDS
before it runs Magic and fails if Magic wrote none, because Magic returns 0
after a script error once its stdin is closed.
