# Logic bench: two trim path models tripled the run time

## Cause

The first cut of the bench with a second trim path model for `detect` took 48.7 s of CPU time in vvp, against 15.2 s for the bench with one path. Every 0.5 ns step of each model called the automatic function trim_mv, and vvp builds a frame for every call of an automatic function, so the step cost was dominated by the call and the second model doubled it. A model that slept while settled (within 1e-3 mV) saved only about 15% (8.7 s against 10.3 s on the comparison-point runs alone), because both comparisons move at every edge after `done` and the trials every 3 edges.

## Fix

Each model recomputes its target (offset less trim) only when its offset or code changes, and the step itself does two real operations. The whole bench takes 17.0 s in vvp with the same figures (1730 offsets, 15650 checks, 0 failures).
