# Tile copier row held open by the column edge's schematics

## Failure

The first whole run of `signoff run signoff/pixel_tile.toml` passed DRC, LVS
and extraction, and the row tile_copier_code8 held at every corner on the
extracted tile (0.34 % at ss to 0.86 % at ff). signoff still failed the row,
because its bench also simulates the bias, DAC, precharge, level shifters
and conveyor of the column edge, which have no layout.

## Cause

A row of a configuration of kind analog is signed off only when every cell
that its bench simulates is extracted. The edge's leaves are listed in the
configuration with an empty layout, which makes their xschem netlists
available to the bench and notes them as not laid out, so the row counts as
met on the schematic.

## Fix

The row stands in signoff/pending under pixel_tile:spec:tile_copier_code8,
and the configuration's verdict is open rather than failed. The item
tile_copier_code8/schematic still holds the figure to the limits at every
corner. The row closes once the column edge is drawn.
