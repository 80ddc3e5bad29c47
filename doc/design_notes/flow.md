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
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal3 to Metal5 and 0.8 on Metal2, section 4.1 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 holds on the tree |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| SKIP_REPORT_METRICS | 1 | `flow.py` times the routed layout itself |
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

The figures of the whole flow are given in the following table (`build/venv/bin/python
flow/flow.py --dir runs/flowB`, commit 38db492, two cores).

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack | 1.5601 ns | 1.8206 ns | 1.5601 ns |
| hold slack | 0.2961 ns | 0.0962 ns | 0.0962 ns |
| slew, capacitance and fanout violations | 0 | 0 | 0 |

Detailed routing ends with no violation after three passes and a short fourth. The antenna
repair then inserts one diode, the router runs again (two passes), and the antenna check
finds no violation. The routed block holds 3555 cells (fillers excluded) in 46293 µm², on a 376.61 µm
square die. The worst setup path is the 2 ns bound from rst_n to the reset synchronisers,
and the worst hold path lies in the clk_ctrl domain. The run took 5.51 minutes of wall time
and 9.46 CPU minutes (user and system, `/usr/bin/time -v`), of which detailed routing took
3.8 minutes of wall time and 7.1 CPU minutes. `signoff sim signoff/sumloc.toml flow --corner
tt` on commit 0c02e5b gave the same figures and router passes, met the rows flow_setup,
flow_hold and flow_routing, and took 6.38 minutes of wall time and 11.03 CPU minutes, each
pass taking up to a third longer than in the run above.

## 4 Failures

### 4.1 Detailed routing took four passes of five CPU minutes

With every routing layer derated by 0.3 in global routing, the first pass of detailed
routing took 5 CPU minutes and left 1093 violations, most of them shorts and spacing on
Metal2, and the flow took 21.7 CPU minutes and 13.3 minutes of wall time.

- Cause: global routing put nearly all vertical wiring on Metal2 (67 mm, against 8 mm on
  Metal4), whose tracks over the cells hold the Via1 landings of the pins. Passing wires
  ran along the columns of those landings. In one marker the output Y of an
  sg13g2_nor2b_1 lands in the same column as its input A, and the net of Y runs up that
  column across the landing of A. In another, a passing net runs along the column where
  the Y of an sg13g2_nand2_1 lands. The tracks are on the cells' grid (rows start at
  17.76 µm and 18.90 µm, multiples of 0.48 µm and 0.42 µm), and every preferred access
  point lies on a track.
- Fix: Metal2 is derated by 0.8 in global routing (`flow/fastroute.tcl`), so long vertical
  runs move to Metal4 (Metal2 demand 3489 and Metal4 6385 against 9043 and 1047). The
  first pass then took 1.9 CPU minutes with 571 violations (28 Metal2 shorts against 379),
  and the fourth pass ended clean.
- Earlier fix, kept: one site of padding each side in global and detailed placement, 35 %
  utilization and a density of 0.50 (at 40 % and 0.60 with no padding, the first pass left
  1529 violations and took 5 minutes 52 seconds of wall time).
- Runs: `runs/flowB` (whole flow) and detailed routing on the `5_1_grt.odb` of one flow
  run, first pass only, two threads.

The attempts are listed in the following table. A first-pass row is detailed routing alone
on the global routing of one flow run (rerun with the new derate in the last two), and its
CPU and wall time are the router's own report for that pass.

| attempt | CPU | wall | first-pass violations |
|---|---|---|---|
| whole flow, 0.3 on every layer (commit 0568f9e) | 21.9 min | 13.4 min | 1093 |
| first pass, 0.3 on every layer | 4.97 min | 2.67 min | 1093 |
| first pass, Via1_XY set as the default via | 5.53 min | 2.93 min | 1093 |
| first pass, `-disable_via_gen` | 4.77 min | 2.50 min | 1093 |
| first pass, `OMP_WAIT_POLICY=PASSIVE` | 4.93 min | 2.62 min | 1093 |
| first pass, Metal2 and Metal3 unidirectional | 4.42 min | 2.38 min | 1034 |
| first pass, Metal2 derated by 0.8 | 2.15 min | 1.12 min | 571 |
| first pass, Metal2 derated by 0.9 | 2.02 min | 1.02 min | 574 |
| whole flow, Metal2 derated by 0.8, no stage reports (commit 38db492) | 9.46 min | 5.51 min | 571 |
| the same under `signoff sim` (commit 0c02e5b) | 11.03 min | 6.38 min | 571 |

Setting a default via for Via1 and turning off via generation left the first pass
unchanged (the router lists no default via for Via1 in DRT-0167, before or after the
setting). The passive wait policy shows that the router's CPU time is work, not threads waiting. Tried before without gain:
two sites of padding in global placement (1135 violations in the first pass), 45 %
utilization and a density of 0.60 with the padding (1161 violations, 6.9 CPU minutes in
the first pass), via-in-pin access on Metal1 (DRT-0073, no access point for pin A of
sg13g2_nand4_1), Metal1 as a routing layer (no planar access point, the same violations),
and the power straps removed (the same violations).

The flow still takes 9.5 to 11 CPU minutes, of which detailed routing takes 7.1 to 8.4. The two
detailed routing runs that follow the antenna repair take 1.4 of them.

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
