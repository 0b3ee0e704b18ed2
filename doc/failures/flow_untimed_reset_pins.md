# flow: reset pins counted as untimed register inputs

## Seen

The first cut of the flow script's timing check listed every pin of `all_registers -data_pins` that had no path to it. On the routed cal_sar the slow corner reported 20 untimed pins, and the script stopped. Every one was the RESET_B or SET_B pin of a register (for example `trim[5]$_DFFE_PN1P_/SET_B`).

## Cause

OpenSTA counts the asynchronous set and reset of a register among its data pins. These pins are reached from `rst_n` alone, and the constraints make every path from `rst_n` false, because its release is asynchronous to `clk`. The pins are therefore untimed by design, like the D input of the synchroniser's first stage.

## Fix

The check skips RESET_B, SET_B and the first synchroniser stage and requires a setup and a hold path to every other register input. The next run of `flow/run.sh build/flow` reported 0 untimed pins at all four Liberty files.
