# lo_cal flow

lo_cal is built by the stock OpenROAD-flow-scripts flow of the kit (platform ihp-sg13g2, library sg13g2_stdcell), with no script of the flow changed. `scripts/flow.sh` runs the flow's own Makefile under `$FLOW_HOME` on `flow/config.mk` and `flow/constraint.sdc`, then times the routed block itself with OpenSTA, one corner at a time, and prints the figures of the flow rows. `scripts/flow_sta.tcl` is the OpenSTA session and `scripts/flow_report.py` reads its reports and the router's.

## Running it

`bash scripts/flow.sh [FOLDER]` works in FOLDER, else in `$SIGNOFF_DIR`, else in `build/flow`, and empties the flow's logs, objects, reports and results there first. `make flow` runs it in `build/flow` and renders the routed block into `doc/lo_cal_layout.png` with `scripts/plot_layout.py`. The `flow` command bench of `signoff/lo.toml` runs it once, with no corner, in its own run folder:

    signoff sim signoff/lo.toml flow --corner tt

The flow runs with NUM_CORES = 2. Its log is `flow.log` in the run folder, the timing reports are `sta_slow.rpt` and `sta_fast.rpt`, and the constraints as OpenSTA held them, derates included, are `sta_slow.sdc` and `sta_fast.sdc`.

## Steps

| Step | Tool | Output |
|---|---|---|
| synthesis | Yosys with read_slang, abc on the typical Liberty at the first clock's period (250 ns) | `1_2_yosys.v` |
| floorplan, tap cells, power grid | OpenROAD, platform scripts | `2_floorplan.odb` |
| placement and repair | OpenROAD, both corners | `3_place.odb` |
| clock tree and timing repair | OpenROAD, both corners | `4_cts.odb` |
| global and detailed routing | FastRoute and TritonRoute | `5_route.odb`, `5_route_drc.rpt` |
| filler cells, final report | OpenROAD, OpenRCX with the platform's rules | `6_final.v`, `6_final.spef`, `6_final.gds` |
| timing at slow, then at fast | OpenSTA (`sta`), one Liberty file in each session | `sta_slow.rpt`, `sta_fast.rpt` |
| figures | `scripts/flow_report.py` | the printed figures |

Each OpenSTA session reads one Liberty file alone, the final netlist, `flow/constraint.sdc` and the flow's SPEF, propagates the clocks, and sets `set_timing_derate -late 1.05` and `-early 0.95` on cell and net delays. It then writes its constraints back out with write_sdc, and the derate lines of that file go into the report, so the derate printed is the one the timer held.

## Settings

| Variable | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog; read_slang is built into this Yosys |
| CORNERS | slow fast | the stock flow repairs one corner unless given both |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib | the platform's slow Liberty |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib | the platform's fast Liberty |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with room for the 5 % early derate, which the flow does not apply |
| SETUP_SLACK_MARGIN | 0.2 ns | the same for setup |
| CORE_UTILIZATION | 35 % | |
| PLACE_DENSITY | 0.60 | |
| CTS_CLUSTER_SIZE | 8 | the Liberty fanout limit of 8 binds the clock tree's leaves |
| CTS_BUF_DISTANCE | 100 µm | the same limit at the tree's root |
| MAKE_TRACKS | `flow/make_tracks.tcl` | Metal1 to Metal5 at 0.48 µm in x and 0.42 µm in y, on the grid of the 0.48 µm × 3.78 µm site; the platform's tracks miss it |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells as filler |

## Constraints

| Item | Value |
|---|---|
| clk_ref | 250 ns (4 MHz) |
| lo | 71.4 ns (14 MHz, the fastest LO at the fast corner and code 1023) |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| rst_n, start, target | input delay against clk_ref, 50 ns max, 0 min |
| code, busy, done, at_limit, lo_dead | output delay against clk_ref, 50 ns max, 0 min |
| drivers and loads | sg13g2_buf_4 on every input, 10 fF on every output |
| fanout | at most 8 |
| lo to clk_ref, clk_ref to lo | max delay of one lo period (71.4 ns) without clock latency, no hold check |

lo and clk_ref are asynchronous. The three Gray counter bits reach their first synchronising flip-flops within one lo period, so that the bits never skew by a whole count. rst_n is released synchronously to clk_ref, so it is timed against clk_ref into the reset synchroniser; into the Gray counter's asynchronous reset it crosses into lo and keeps the same bound of one lo period.

## Figures

| Figure | Source |
|---|---|
| route_violations | the last "Number of violations" of the detailed router's log, which must equal the count of violations in its final DRC report |
| derate_pct | the smallest of the early and late derates on cell and net delays that OpenSTA held, at either corner |
| setup_slack_slow_ns, hold_slack_slow_ns | worst setup (recovery and max delay included) and hold (removal included) slack at slow, over both clocks |
| setup_slack_fast_ns, hold_slack_fast_ns | the same at fast |

The script exits non-zero and prints no figure when a step of the flow fails, when a report is missing or holds a line that it can't read, when either clock has no timed setup or hold endpoint, when check_setup lists unconstrained endpoints, when a driver other than the clock tree's dummy loads has no parasitics, or when a derate on cells or nets, early or late, is missing. The clock tree's dummy loads (clkload*) have open outputs and so no parasitics.

## Results

The figures below come from `make flow` on the RTL with CODE_WAIT = 32; it took 3 min 21 s. The same flow with CODE_WAIT = 128 gave 20.331, 0.279, 20.948 and 0.099 ns, and the CI run of commit 7ad4764, before the start synchroniser left reset high and DECIDE tested for a stopped LO (gairel LO, section Results), 20.317, 0.359, 20.944 and 0.120 ns.

| Figure | Limit | Result |
|---|---|---|
| route_violations | 0 | 0 |
| derate_pct | at least 5 % | 5 |
| setup_slack_slow_ns | at least 0 | 20.319 |
| hold_slack_slow_ns | at least 0 | 0.305 |
| setup_slack_fast_ns | at least 0 | 20.944 |
| hold_slack_fast_ns | at least 0 | 0.099 |

In the run with CODE_WAIT = 128, the worst setup slack was rst_n into the Gray counter's reset, against the one-period bound with the 50 ns input delay; the worst register-to-register setup slack in clk_ref was 194.3 ns at slow, into code[4]. The worst hold slack at slow was on start_last (0.279 ns), with lo_binary_last[2] next (0.311 ns); at fast it was rst_n's removal check into the reset synchroniser (0.099 ns), with start_last and lo_binary_last[2] next (0.100 and 0.101 ns). Synthesis builds the start synchroniser's three flip-flops, which leave reset high, from reset flip-flops with inverters around them. That block had 1199 cells without filler (78 flip-flops, 26 clock buffers and inverters, 114 repair buffers), 15 009 µm² of cell area, on a die of 238.5 µm × 238.5 µm.

![lo_cal routed](lo_cal_layout.png)
