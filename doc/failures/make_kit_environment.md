# make: xschem exits 10 in a shell that names no kit

## Seen

`make channel` in a fresh clone, run with `env -i` (PATH, PDK_ROOT and an empty HOME only), stopped at the first netlist: "make: *** [Makefile:30: build/xschem/ambient_loop.spice] Error 10", with no message from xschem. The same command with PDK=sky130A also set wrote every netlist.

## Cause

xschem/xschemrc sources the kit's own xschemrc from $PDK_ROOT/$PDK. .ci/run exports both, and the machine's login shell sets them, so no earlier run met a shell without $PDK. The Makefile set PDK_ROOT for Magic only, and did not export it.

## Fix

The Makefile exports PDK_ROOT (default /opt/pdk) and PDK (default sky130A) where the shell names none, so the README's two commands need nothing set first.
