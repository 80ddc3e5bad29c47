# SUMLOC logic

## 1 Description

The logic (`rtl/`, top `sumloc_ctrl`) brings the PLL up from reset, calibrates the band,
hands the loop from the frequency-locked helper (FLL) to the sampling detector (SSPD),
judges lock by counting the /64 tap against the reference, and runs standby. It is
synthesisable SystemVerilog with two clocks. `clk_ctrl` (f_ref/4, 61.75-63.25 MHz) clocks
the sequencer, the count windows and the registers. `d64` (f_vco/64, about 123-127 MHz in
lock) clocks a free-running Gray counter and the reference watchdog, so that the watchdog
still runs when the reference stops.

`rst_n` asserts every register asynchronously and is released synchronously in each clock
domain. Every output is a register, or a gate of registers, so all outputs take their reset
values as soon as rst_n falls, with no clock edge.

The files are listed in the following table.

| file | contents |
|---|---|
| `sumloc_ctrl.sv` | top level, reset synchronisers, input synchronisers, output gating |
| `ctrl_seq.sv` | sequencer, band search, final choice, lock and loss of lock, standby |
| `count_window.sv` | count windows and the running difference, in clk_ctrl |
| `d64_count.sv` | 12-bit Gray counter of d64 |
| `ref_watchdog.sv` | reference watchdog in the d64 domain |
| `ctrl_regs.sv` | register block |
| `sync_2ff.sv`, `reset_sync.sv` | synchroniser cells |

## 2 Ports

The ports of `sumloc_ctrl` are listed in the following table. The co-simulation wrapper
`model/ctrl_cosim.sv` packs them into `din[18:0]` and `dout[31:0]` in the order shown.

| port | direction | bits | cosim bit | function |
|---|---|---|---|---|
| clk_ctrl | input | 1 | din[0] | f_ref/4 from refbuf |
| rst_n | input | 1 | din[1] | asynchronous reset, low = reset |
| d64 | input | 1 | din[2] | /64 tap of the divider, asynchronous to clk_ctrl |
| win_lo | input | 1 | din[3] | vtune below the low window trip, asynchronous |
| win_hi | input | 1 | din[4] | vtune above the high window trip, asynchronous |
| standby | input | 1 | din[5] | 1 = standby requested |
| we | input | 1 | din[6] | register write enable |
| addr | input | 4 | din[10:7] | register address |
| wdata | input | 8 | din[18:11] | register write data |
| band | output | 5 | dout[4:0] | band code b4-b0, b0 = dout[0] |
| en_ref, en_vco, en_sspd, en_pump | output | 1 each | dout[5], [6], [7], [8] | block enables |
| en_fll, en_div, en_lpf, en_clk | output | 1 each | dout[9], [10], [11], [12] | block enables |
| hold | output | 1 | dout[13] | filter hold |
| preset0, preset1 | output | 1 each | dout[14], [15] | vtune preset: 00 none, 01 0.25 V, 10 0.6 V, 11 0.95 V (preset1, preset0) |
| rst_div | output | 1 | dout[16] | divider reset, high whenever en_div is low |
| lock | output | 1 | dout[17] | loop locked |
| cal_fail | output | 1 | dout[18] | no band fits, or no count arrived during the search |
| ref_lost | output | 1 | dout[19] | no clk_ctrl toggle for 16 d64 cycles |
| rdata | output | 8 | dout[27:20] | register read data, one clk_ctrl cycle after addr |
| state | output | 4 | dout[31:28] | sequencer state (section 3) |

## 3 Sequencer states

The states and the outputs that each one drives are given in the following table. From
START to FAIL, en_ref, en_vco, en_sspd, en_clk, en_div and en_lpf stay high and the divider
runs, so the table gives the other outputs. Outputs not given are low, and rst_div is high
wherever en_div or the divider release is low. en_pump, en_fll and lock are also forced low
while ref_lost is high.

| code | state | outputs | leaves when |
|---|---|---|---|
| 0 | RESET | all enables low, band 16, rst_div high | the first clk_ctrl cycle after release |
| 1 | BIAS | en_ref, en_lpf | 16 cycles |
| 2 | START | adds en_vco, en_sspd, en_clk, en_div (divider held in reset), band 16, preset 0.6 V | settle time (64 cycles), then the divider is released |
| 3 | SEARCH | preset 0.6 V, pumps off | five search windows |
| 4 | FINAL | preset 0.25 or 0.95 V, pumps off | one or two final windows |
| 5 | FLL | en_fll, no preset | lock windows exact and vtune in the window, or the FLL deadline |
| 6 | HANDOFF | en_fll, en_pump | 8 cycles |
| 7 | SETTLE | en_pump | two exact lock windows, or a count error |
| 8 | LOCKED | en_pump, lock | a count error, or vtune out of the window |
| 9 | REARM | en_fll | lock windows exact and vtune in the window, or the FLL deadline |
| 10 | FAIL | en_fll, cal_fail, nearest band | reset, recalibration, a reference loss, standby |
| 11 | STANDBY | en_lpf, hold, band held, rst_div high | standby released |
| 12 | WAKE | en_ref, en_vco, en_sspd, en_clk, en_div and hold, then en_pump, then hold low and the divider released | wake time + 12 cycles |

A standby request acts in every state but RESET. A reference loss seen in states 3-10 sends
the sequencer to SEARCH, as does a write of the recalibration bit.

## 4 Operation

### 4.1 Count windows

Every window is timed in clk_ctrl. The d64 Gray count is sampled through a two-flop
synchroniser each clk_ctrl cycle, and a window's count is the difference of two samples.
At lock d64 runs at f_ref/2, so a window of W reference cycles expects W/2 counts. A stopped
VCO or divider freezes the count, and the window still closes on time with a count of zero:
during SEARCH, FINAL and FLL such a window asserts cal_fail at once, and in SETTLE and
LOCKED it clears lock.

Windows follow one another with no gap while a state counts. Beside them a running
difference of the sampled count against two counts a clk_ctrl cycle is kept from the first
window of SETTLE and never restarted until lock is lost. Sampling moves it by at most one
count, so a drift beyond the drift tolerance (one count) is a frequency error. A 0.5 %
reference step moves a 256-cycle window by 0.64 counts only, which the window test passes,
while the running difference reaches two counts in about 3 µs.

### 4.2 Band search

With vtune preset to 0.6 V, five windows of 512 reference cycles (target 256 counts, about
31 MHz a count) set the band from b4 down. A trial bit is kept when the count exceeds 256,
because a set bit adds capacitance. The result b is the highest code still above the target
at mid vtune, so its lock point lies below 0.6 V. If no bit was kept, b = 0 and the target
lies above mid vtune.

The final choice then counts one window of 1024 reference cycles (target 512) at the vtune
end on the target's side: 0.25 V for b, or 0.95 V when no bit was kept. If b reaches the
target there, the FLL is armed in band b. If not, its neighbour on that side is counted at
the other end, and is taken if it reaches. If neither reaches, or the neighbour does not
exist, cal_fail is asserted and the band of the smaller miss is kept.

### 4.3 FLL and band acceptance

In FLL the preset is released and en_fll is high. Lock windows (256 reference cycles) are
counted until two in a row are exact (128 ± 1). The window comparators then decide: with
win_lo and win_hi both low the band is accepted. If the lock point is under the low trip
(win_lo) the band is too fast and its upper neighbour is tried, and above the high trip the
lower neighbour. The FLL deadline (5.1 µs at 250 MHz) rejects a band the same way,
using the comparators or, if both are low, the sign of the last count. After a rejection
the FLL moves to the neighbour on that side, and it may move once more in the same
direction, never back and never to a band that the final choice found short of the
target. Otherwise cal_fail is asserted and the loop stays in FLL with the first band tried.
The second move is needed because the search can end one band early and the final choice
keeps that band whenever its lock point lies above the low preset, so with the low trip
moved up the band that fits can lie two codes above the first one tried.

The band is chosen by where its lock point lies against the comparators. The counts cannot
place a lock point more finely than about 0.15 V at 96 MHz/V, so the band whose lock point
lies nearest mid-vtune is not found as such. A lock point inside the window is at least
50 mV (5-13 MHz) from the preset ends.

### 4.4 Handoff and lock

At handoff en_pump rises 8 clk_ctrl cycles (126-130 ns) before en_fll falls, so that the
pump's bias can settle before the FLL stops. The FLL stays off from then on. SETTLE asserts
lock after two exact lock windows with the running difference inside its tolerance.

Two windows cannot see a frequency error below about 0.78 % (one count in 128). The
running difference clears such a lock once it reaches two counts, which takes up to 4.8 µs
at 0.5 %. Lock can therefore be high for that long when the loop starts off frequency, as
after a wake with the reference moved during standby. LOCK_RUN = 5 delays lock until the
running difference has seen a 0.5 % error.

### 4.5 Loss of lock

In LOCKED a window outside 128 ± 1 or a running difference beyond one count clears lock
and re-arms the FLL (REARM, SSPD pump off). If the count is exact within the FLL deadline
and vtune is inside the window, the handoff is repeated. If the deadline passes, vtune is
outside the window, or the loop loses lock again before LOCKED, the search runs again.
vtune leaving the window while locked starts the search at once. A third search without
a lock in between asserts cal_fail.

### 4.6 Reference watchdog

clk_ctrl toggles a flip-flop every cycle, and the watchdog counts d64 cycles without a
toggle (two-flop synchroniser into the d64 domain). After 16 it asserts ref_lost, which
forces lock, en_pump and en_fll low at the outputs, because the sequencer stops with
clk_ctrl. ref_lost falls at the first toggle after the reference returns. Each loss flips
an event bit that the sequencer reads through a synchroniser once clk_ctrl runs, and the
search then restarts. The watchdog needs d64, so it cannot act in standby.

### 4.7 Standby and wake

A high standby pin or control bit turns off the VCO, detector, pumps, dividers, reference
outputs and clock chain, asserts hold and rst_div, and keeps en_lpf high for the follower.
The band is held. At wake the blocks are enabled with hold still high. After the wake time
en_pump rises, and 9 cycles later (the pump lead of 8 and the edge that acts on it) hold
falls and the divider is released, at whatever phase. The pump's bias is still settling
when hold falls, because the clock group's gate line joins the same bias line at the wake.
The pump's pulses are gated by hold in sspd_pump, so nothing is pumped into the filter
while it is held. The FLL stays off and the sequencer enters SETTLE, so the SSPD relocks
alone and the count decides lock. A failed relock goes through REARM and then the search. A
wake with no calibrated band (standby requested before the first lock) runs the search.

## 5 Registers

The register map is given in the datasheet (`doc/datasheet.md`, section 3.2), with the
host port's timing.

## 6 Clock-domain crossings

The crossings are listed in the following table.

| signal | from | to | scheme |
|---|---|---|---|
| d64 count | d64 | clk_ctrl | registered Gray code, two-flop synchroniser on every bit |
| ref/4 toggle | clk_ctrl | d64 | two-flop synchroniser, edge detect |
| ref_lost event | d64 | clk_ctrl | toggle, two-flop synchroniser |
| ref_lost | d64 | outputs | gates en_pump, en_fll and lock directly |
| ref_lost, for STATUS | d64 | clk_ctrl | two-flop synchroniser |
| win_lo, win_hi, standby | pins | clk_ctrl | two-flop synchroniser |
| rst_n | pin | both | asynchronous assert, two-flop synchronous release |

## 7 Timing

The cold-lock path at the default settings is given in clk_ctrl cycles in the following
table, as counted in the unit testbench (cold_247, cold_253, window_reject). One cycle is
16.2 ns at 247 MHz.

| step | cycles |
|---|---|
| reset release, through the synchroniser | 3 |
| BIAS | 17 |
| START (VCO start and preset settling) | 65 |
| SEARCH, five windows | 675 |
| FINAL, each window with its preset settling | 323, once or twice |
| FLL, each band | 135 when its first two windows are exact, at most 320 (deadline), at most three bands |
| HANDOFF | 9 |
| SETTLE, two lock windows | 135 |

The shortest path is 1362 cycles (22.1 µs at 247 MHz), and the longest that still locks is
2510 cycles (40.6 µs at 247 MHz). How long the FLL takes to make its windows exact is set
by the FLL itself, which only the model gives.

## 8 Verification

The logic's unit testbench (`rtl/tb/tb_ctrl.sv`) closes the loop around a behavioural plant
(`rtl/tb/plant.sv`): a VCO with a 35 MHz band step and 96 / 250 MHz/V below and above
0.6 V, a /64 divider that restarts at a chosen phase, a filter with presets, hold and
window comparators, a slewing FLL and an SSPD with a 15 MHz pull-in. Its figures come from
that plant, not from the model or the schematic. Each case runs alone (`vvp tb.vvp
+case=NAME`), and every case also checks that rst_div is high whenever en_div is low,
that en_pump leads every handoff and every fall of hold by 60 ns and that en_fll is low
whenever lock is high. The plant's SSPD pulses only with hold low, as sspd_pump does.
The cases and their results are given in the following table (Icarus 13.0, RTL and
testbench of commit 6a49210, `make rtl-tb`).

| case | what it does | result |
|---|---|---|
| cold_247, cold_250, cold_253 | cold start, then 20 µs in lock | lock after 27.28, 26.95, 26.63 µs in bands 15, 13, 10 |
| unreachable_high, unreachable_low | reference at 272 and 225 MHz | cal_fail after 15.93 and 19.26 µs, bands 0 and 31 kept, FLL on |
| ref_step | 0.5 % reference step in lock | lock cleared after 2.39 µs, FLL re-armed, relocked 4.44 µs later |
| vco_stop_lock, div_stop_lock | VCO or divider stopped in lock | lock cleared after 64 ns, cal_fail after 8.32 µs |
| vco_stop_search, div_stop_search | VCO or divider stopped during the search | cal_fail 2.83 µs after the stop |
| ref_lost | reference stopped 3 µs in lock | ref_lost after 147 ns, pumps off, vtune held, search restarted, lock 26.56 µs later |
| ref_lost_search | reference stopped during the search | search restarted, lock 21.44 µs after the return |
| standby_wake | three standby periods of 20 µs, wake at divider phases 0, 12, 26 | FLL never armed, lock flag 2.57-2.58 µs after wake in the held band |
| wake_fallback | VCO moved 60 MHz during standby | FLL re-armed, search, lock in band 14 |
| standby_search | standby during the search | search after wake, lock |
| window_reject | comparators moved to 0.45 V, band 12's lock point at 0.37 V | band 12 tried in FLL and given up, lock in band 13 at 0.652 V |
| window_reject_two | comparators moved to 0.7 V, above band 13's lock point (0.652 V) | bands 12 and 13 tried in FLL and given up, lock in band 14 at 0.792 V |
| window_gap | Kvco at 0.3 of nominal, no lock point inside the window | cal_fail after 22.45 µs, FLL on |
| drift_edge | 2 MHz/µs VCO drift in lock | search at vtune 0.888 V, relock in band 11 at 0.621 V |
| reset_search | rst_n asserted during the search | outputs at reset values before any clock edge, lock after release |
| registers | defaults, manual band, recalibration, standby and soft reset by register | all as section 5 |
| pump_gate | cold lock, then standby and a wake | handoff: hold low at en_pump's rise, pulses from it; wake: en_pump rises in hold, hold falls 144 ns later, first pulse at that fall |

All 22 cases pass. The same pytest file runs the Icarus reset test, which starts every
register and input at X and asserts rst_n alone. It reads `reset_unknown = 0`, and a copy of
the RTL with one output register's reset removed (a deliberate test bug) reads 1. The
signoff bench `logic` (`python3 benches/logic.py`) prints that figure for the row
logic_reset (`signoff sim signoff/sumloc.toml logic --corner tt`: met, 0).

Yosys (`read_slang rtl/*.sv --top sumloc_ctrl; synth -top sumloc_ctrl`) maps the logic to
304 flip-flops and 3195 generic cells with no latch and no problem from its check pass.
`rtl/tb/cosim_smoke.sp` runs `ctrl_cosim` under ngspice's d_cosim with Icarus and ideal
clocks for 2.5 µs. It reads state 3 (SEARCH), band 16, preset 10, en_vco and en_lpf high,
rst_div high in reset and low after the start, and rdata holding MAN_BAND (0x10), which
checks the bit map of section 2.

The signoff bench `logic` (`python3 benches/logic.py`) also runs 16 cases around the
phase-domain model (`model/scenario.py`, deck `model/loop_model.sp`, the logic in d_cosim
through `model/ctrl_cosim.sv`) and prints failures and checks for the rows logic_bench and
logic_checks. Its parameters are fitted at the typical corner by `model/fits.py`
(`fits.parameters("tt")`, on the schematic of the leaf cells), so its figures come from
the model with fits of the schematic. The in-lock cases reach lock through the manual band
nearest mid vtune and then hand the search back to the sequencer, to save time. Each case
judges its checks on the logic's outputs (exact change times) and on the oscillator's cycle
counts and detector error at each reference edge. The cases and their results are given in
the following table (`signoff sim signoff/sumloc.toml logic --corner tt`, commit 9d5f462).

| case | scenario | result |
|---|---|---|
| cold_247, cold_250, cold_253 | cold start | lock flag at 22.14, 21.88, 21.62 µs in bands 15, 12, 10, detector error under 10 ps by then |
| unreachable_high, unreachable_low | reference at 290 and 215 MHz | cal_fail at 15.03 and 20.23 µs, bands 0 and 31, FLL on |
| ref_step | 0.5 % reference step in lock | lock cleared within 5 µs, FLL re-armed, lock again 7.46 µs after the step |
| vco_stop_lock, div_stop_lock | oscillator or divider stopped in lock | lock cleared within 1 µs, cal_fail 8.31 and 8.33 µs after the stop |
| vco_stop_search, div_stop_search | stopped during the search | cal_fail 4.09 µs after the stop |
| ref_lost | reference stopped for 3 µs in lock | ref_lost after 135 ns, lock and both pumps off, vtune held within 10 mV, search on return |
| standby_wake | 10 µs of standby, wake at divider phase 60 (seed 7) | FLL off to lock, lock flag 2.57 µs after wake, detector error under 10 ps from 2 µs after wake |
| wake_step | reference stepped 0.5 % during standby | the failed relock re-arms the FLL, lock 8.06 µs after wake |
| window_reject | low trip moved 0.05 V above band 13's lock point (0.55 V) | search ends on band 12, bands 12 and 13 given up in FLL, lock in band 14 at 0.673 V |
| drift_edge | reference ramped 0.2 MHz/µs in lock | search when vtune reached the high trip, 9.31 µs into the ramp |
| reset_search | rst_n during the search | reset values, then the search again |

All 16 cases pass, with 97 checks and no failure, and reset_unknown is 0, so the rows
logic_bench, logic_checks and logic_reset are met in that run. The bench took 15.3 minutes
on one core, 4.9 of them in the fits, on a machine loaded with other runs. `--jobs N` runs
N cases side by side, and `--params rtl/tb/model_tt_params.json`
uses the fitted set saved by `--save-params` in place of new fits (as the pytest of one
case does). The OpenROAD flow of the logic is not run.
