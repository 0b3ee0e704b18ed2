# flow: make target lost the script's exit status

## Seen

The first `make flow-plot` started `flow/run.sh build/flow | tee build/flow/figures.txt` on a clean tree. tee could not open its file and make stopped with an error, although the flow itself had passed.

## Cause

The output folder is made by the script, so it did not yet exist when tee opened its file. A pipe into tee also hides the script's exit status from make, so a failed flow could have left a target that looked built.

## Fix

The recipe makes the folder first and sends the figures to build/flow/figures.txt with a plain redirection, so make sees the script's own exit status.
