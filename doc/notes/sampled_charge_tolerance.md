# Sampled charge and ngspice's tolerances

## Failure

The first sweep of the window bench (`make window`, extracted pixel, column
edge from its schematics) ran at the project's options (reltol=1e-4, default
chgtol). At tt and code 1, a write at 0.6 us, while the precharge buffer
holds col, added 0.286 % to the copier error, against 0.077 % for a write at
2.5 us and 0.02 to 0.11 % at the other corners. With the same run decks
rerun to save the held gate, the gate differed from the reference's by 10 uV
just before the gate sample and by 177 uV after it, against 22 uV and 47 uV
for the write at 2.5 us, so the difference arose in the sample itself and
not in the write.

## Cause

ngspice holds each capacitor's charge error to the larger of reltol times
the charge and chgtol, which is 10 fC by default. The charges of the pixel's
nodes are a few fC, so the time step across the 10 ns strobe edges is not
held to the accuracy of the charge that the gate switch and its dummy leave
on the held gate. That charge then depends on the time steps that the rest of
the run happened to take. At code 1 (gm/I of about 15 /V on a gate of about
256 fF) 17 aC is 0.1 % of current.

The run decks that signoff wrote for the first sweep at fs and code 1 were
rerun with `ngspice -b run.sp` after only their .option line was changed.
The following table gives the reference's copier error and the added error
of a write at 2.9 us.

| Options                                | Reference (%) | Added at 2.9 us (%) |
|----------------------------------------|---------------|---------------------|
| reltol=1e-4 (the project's)            | 3.058         | 0.309               |
| reltol=1e-5                            | 3.265         | 0.180               |
| reltol=1e-6                            | 3.370         | 0.111               |
| reltol=1e-4 chgtol=1e-18               | 3.326         | 0.139               |
| reltol=1e-5 chgtol=1e-18               | 3.371         | 0.108               |
| reltol=1e-6 chgtol=1e-18               | 3.374         | 0.112               |
| reltol=1e-6 chgtol=1e-18 trtol=1       | 3.382         | 0.111               |

At tt the write at 0.6 us added 0.105 % with reltol=1e-5 and 0.096 % with
reltol=1e-6 (default chgtol).

## Fix

The window bench sets reltol=1e-5 and chgtol=1e-18 in its own .option line,
which comes after signoff's and overrides it. Its figures then lie within
0.011 % (reference) and 0.003 % (added error) of the tightest run above. One
such run took 22 s on a shared machine. The copier, settling and column
benches still run at the project's options and were not rerun with the
tighter ones. Their code 8 and code 63 figures carry the same kind of scatter,
smaller by the lower gm/I, which has not been measured.
