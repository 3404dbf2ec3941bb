# Delquar logic through the stock OpenROAD flow

The logic (logic/*.sv, top `delquar_logic`) goes through the kit's stock OpenROAD flow scripts at `$FLOW_HOME` on the ihp-sg13g2 platform, from synthesis to the routed and filled layout, its final timing report and the platform's KLayout DRC. Nothing of the flow is copied into the repository: `flow/run.sh` points the flow's Makefile at `flow/config.mk` and puts every run-time file under the work folder you give it.

You run it through its bench, `make flow`, which calls `signoff sim signoff/delquar.toml flow --corner tt`. The bench prints `flow.violations`, `flow.slow_slack_ns` and `flow.fast_slack_ns` and its CPU seconds. To run the flow alone, give `flow/run.sh` a folder outside the repository.

## Files

| File | Role |
|---|---|
| run.sh | the flow's `make finish`, then `make drc`, into one work folder |
| config.mk | design, corners, floorplan, repair margins, clock tree and routing settings |
| delquar_logic.sdc | both clocks, the 5% derate, drive and load, the register port and outputs |
| input_delays.sdc | minimum and maximum input delays of the 200 deser18 lines from ck125 |
| tracks.tcl | routing tracks on the cells' grid |
| fastroute.tcl | global routing layers and their adjustments |
| corner_slack.tcl | each corner's worst slack by path group, and its worst paths, after the final report |

## Settings

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs only the corners it is given |
| Derate | 0.95 early, 1.05 late, cells and nets | Delquar architecture, Benches and sign-off |
| Clocks | clock at 8 ns, clock250 at 4 ns | deser_clk's ck125 and ck250 |
| ck125 source latency | 0.05 to 0.25 ns | ck125 is ck250 divided by a register, so it rises one register delay after ck250 |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair on estimated wires keeps a margin for the extracted ones |
| TNS_END_PERCENT | 5 | bounds repair time on paths that cannot close |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| Tracks | 0.48 um across, 0.42 um up, Metal1 to Metal5 | the platform's tracks miss the cells' pins |
| Global routing adjustment | 0.45 on Metal2, 0.3 above | Metal2 carries every pin's via from Metal1 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells, placed by the stock step after routing so that the antenna repair still finds free sites |
| USE_FILL | 1 | metal fill by the platform's fill rules after routing, as the stock designs use it; those rules hold no Activ or GatPoly fill |
| DETAILED_ROUTE_END_ITERATION | 25 | a bounded count of routing passes |
| NUM_CORES | 2 | the CI machine has two cores |

The flow's own `make lvs` fails as installed, so `run.sh` does not call it. Sign-off judges what that check would.

## Input delays

`input_delays.sdc` holds the delays of the 250 Mb/s lines from the rising edge of ck125: the least, at ff, as `-min` and the greatest, at ss, as `-max`. Until the deser bench has measured them they are an estimate, and the file says so. When the deser bench has run, you replace them with its `deser.output_delay_min_ns` at ff and `deser.output_delay_max_ns` at ss and name that run in the file's comment.

## What the bench reads

| Figure | Report | Content |
|---|---|---|
| violations | 5_route_drc.rpt | the detailed router's remaining DRC violations |
| | drt_antennas.log | nets that break the antenna rule after routing |
| | 6_drc.lyrdb | items of the platform's KLayout DRC on the merged GDS |
| slow_slack_ns | 6_corner_slack.rpt | worst of setup, recovery, hold and removal at the slow corner |
| fast_slack_ns | 6_corner_slack.rpt | the same at the fast corner |

A missing report or a line that no rule reads fails the bench, and so does a flow that exits with an error or runs past its time.
