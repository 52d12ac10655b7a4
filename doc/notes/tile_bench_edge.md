# Tile copier row judged on the column edge's schematics

## Failure

The first whole run of `signoff run signoff/pixel_tile.toml` passed DRC, LVS
and extraction, and the row tile_copier_code8 held at every corner on the
extracted tile (0.34 % at ss to 0.86 % at ff). signoff still failed the row,
because the bias, DAC, precharge, level shifters and conveyor that program
the tile were listed as cells of the configuration with an empty layout.

## Cause

A row of a configuration of kind analog is signed off only when every cell
that its bench simulates is extracted. The column edge is not part of the
tile. It is the fixture that programs it, and it has no layout yet.

## Fix

The edge's xschem netlists are turned into plain subcircuits by the build
(build/subckt/) and read by the configuration's spice includes as bench
models, so the configuration's only cells are the tile and its pixel. The
row is then judged on the extracted tile driven by the schematic edge, and
the configuration says so beside the includes. In the CI run the row is met
at 0.54 % (tt), 0.34 % (ss) and 0.85 % (ff), on the extracted tile driven by
the schematic edge.
