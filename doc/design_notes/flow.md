# Design notes: flow

The logic (top `sumloc_ctrl`, `rtl/*.sv`) goes through the machine's stock
OpenROAD-flow-scripts (`/opt/orfs/flow`, platform ihp-sg13g2, sg13g2 standard cells) by
`flow/flow.py`. The script runs the flow's stages synth, floorplan, place, cts and route in
a work folder outside the source tree (`$SIGNOFF_DIR/flow` under signoff, else
`runs/flow`), then times the routed design (`5_route.odb`) with `flow/timing.tcl`, one
OpenROAD session a corner. Each session extracts the routed wires with OpenRCX and the
platform's rules, reads the SDC with its 5 % derates (late 1.05, early 0.95, cells and
nets) and propagates the clocks. Every figure below is from the routed and extracted layout.

## 1 Flow settings

The settings in `flow/config.mk` that differ from the platform's are listed in the
following table.

| setting | value | note |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys's built-in read_slang |
| ABC_AREA | 1 | area mapping, since the 15.81 ns clock leaves room |
| CORNERS | slow fast | sg13g2_stdcell_slow_1p08V_125C and fast_1p32V_m40C |
| HOLD_SLACK_MARGIN | 0.10 ns | the flow repairs against its own estimate |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.50 | section 4.1 |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1 | section 4.1 |
| MAKE_TRACKS | `flow/tracks.tcl` | x pitch 0.48 µm and y pitch 0.42 µm on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal2 to Metal5 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 holds on the tree |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES | 2 | `--cores` of `flow.py`; the two timing sessions run side by side on one thread each |

## 2 Constraints

`flow/sumloc_ctrl.sdc` holds the constraints given in the following table.

| item | constraint |
|---|---|
| clk_ctrl | 15.81 ns (f_ref/4 at 253 MHz) |
| d64 | 7.11 ns (the /64 of a 9 GHz oscillator) |
| uncertainty | 0.20 ns setup, 0.05 ns hold |
| we, addr, wdata | input delay 0 to 3.95 ns (a quarter of the period) against clk_ctrl |
| every output | output delay 0 to 3.95 ns against clk_ctrl, 20 fF load |
| rst_n, win_lo, win_hi, standby | 2 ns bound to the first flop, no hold check |
| d64 to clk_ctrl, clk_ctrl to d64 | one d64 period (7.11 ns) bound without clock latency, no hold check |
| drivers | sg13g2_buf_4 on every input |

The crossings are the Gray count, the reference toggle, the loss event and ref_lost into
two-flop synchronisers, and ref_lost gating en_pump, en_fll and lock at the outputs. The
one-period bound keeps the Gray count's bits within one count of each other at the sampling
flops. Port delays count from the clock's edge at its port rather than from the tree's
mean arrival, which is pessimistic for input hold and output setup. `check_setup -verbose`
reports nothing at either corner, so every path is timed.

## 3 Results

The figures of the whole flow are given in the following table (`python3 flow/flow.py
--dir runs/flow`, commit 0568f9e, two cores, on a machine loaded to about 8.5 of its 8
cores by other runs).

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack | 1.5599 ns | 1.8205 ns | 1.5599 ns |
| hold slack | 0.2973 ns | 0.0965 ns | 0.0965 ns |
| slew, capacitance and fanout violations | 0 | 0 | 0 |

Detailed routing ends with no violation after four passes, and the antenna check finds
none. The routed block holds 3554 cells (fillers excluded) in 46287 µm², on a 376.61 µm
square die. The worst setup path is the 2 ns bound from rst_n to the reset synchronisers,
and the worst hold path lies in the clk_ctrl domain. The run took 13.4 minutes of wall time
and 21.9 CPU minutes (user and system, `/usr/bin/time -v`), of which detailed routing took
about 10 minutes of wall time. `signoff sim signoff/sumloc.toml flow --corner tt` on the
flow of commit 7601d70 gave the same figures, met the rows flow_setup, flow_hold and
flow_routing, and took 13.25 minutes of wall time and 21.7 CPU minutes.

## 4 Failures

### 4.1 Detailed routing took six minutes a pass

At 40 % utilization and a density of 0.60 with no padding, the first pass of detailed
routing took 5 minutes 52 seconds on two threads and left 1529 violations, two thirds of
them shorts and spacing on Metal2. The first marker examined lies where Via1 lands on two
pins in one column (A2 and B1 of sg13g2_o21ai_1). The second pass took as long again, and
the run was stopped.

- Cause, not fully established: the via landings of neighbouring and stacked pins
  collide on the Metal2 tracks, and every pass reroutes nearly every region. Congestion
  is low (30 % of Metal2).
- Fix: one site of padding each side in global and detailed placement, 35 % utilization and
  a density of 0.50. The first pass then took 2 minutes 16 seconds with 1093 violations,
  and the fourth pass ended clean.
- Tried without gain: two sites of padding in global placement (1135 violations in the
  first pass), 45 % utilization and a density of 0.60 with the padding (1161 violations,
  6.9 CPU minutes in the first pass against 4.3), via-in-pin access on Metal1 (DRT-0073, no access point for pin A of
  sg13g2_nand4_1), Metal1 as a routing layer (no planar access point, the same violations),
  and, to find the cause only, the power straps removed (the same violations).
- Runs: `runs/flow/try1` to `try4` and detailed-routing runs on their `5_1_grt.odb`.

Detailed routing still takes 8 to 10 minutes of wall time on two threads of this loaded
machine, so the aim of six minutes for the whole flow is not met.

### 4.2 The fanout count crashed OpenROAD

`sta::max_fanout_violation_count` stopped OpenROAD with signal 11 in
`sta::CheckFanouts::check`.

- Fix: `report_check_types -max_slew -max_capacitance -max_fanout -violators`, whose
  VIOLATED lines are counted.
- Run: `flow/timing.tcl` on `runs/flow/try2`.

### 4.3 Dummy loads read as unannotated

`report_parasitic_annotation` listed 50 unannotated drivers after extraction.

- Cause: the dummy loads that clock tree synthesis adds (clkload0 to clkload49) drive no
  net.
- Fix: `timing.tcl` counts only listed drivers whose net has a load, and the script fails
  when any is left.
- Run: `flow/timing.tcl` on `runs/flow/try2`.
