# Design notes: planted faults

Each fault is a slip that a designer could make, written as a patch in `tests/faults/` and
listed as a `[[fault]]` in `signoff/sumloc.toml` (the layout fault in
`signoff/quad_div.toml`). signoff applies the patch to a copy of the project, runs its build
and then the row or the command, which must fail there and pass on the clean copy. The
design itself is unchanged. Each fault is aimed at the shortest bench that catches it,
because the faults run at every corner after the spec check.

The faults and what catches them are listed in the following table.

| fault | block | slip | caught by |
|---|---|---|---|
| pump_tail_mirror | sspd_pump | tail mirror diode XM4 drawn 2 µm, as XM3, not 4 µm | row loop_bandwidth (model bench) |
| quad_q_inverted | quad_div | Q buffer drains named the other way round from I | row quadrature (quad bench) |
| drift_restarted | rtl/count_window.sv | running difference restarted at every window | `make rtl-tb` |
| ckp_track_as_rail | quad_div layout | ckp track drawn 1.0 µm wide across the channel | row quad_div_skew (section 14 of the layout notes) |

The runs below were made by hand in a scratch worktree of the design of efc113a, one core
each (`signoff sim -j 1`), with the patch applied by `patch -p1` as signoff does. Times are
user plus system CPU and wall, on a machine shared with other runs.

## 1 Pump tail mirror (pump_tail_mirror)

The PMOS diode of the pump's tail mirror is drawn 2 µm wide, the width of the NMOS mirror
beside it, in place of 4 µm. Each tail of the degenerated pair then carries 100 µA instead
of 50 µA, and the pair's gm, and with it the pump's charge per volt, rises. The model's pump
fit reads the higher Gm tau_p and the loop's crossover moves up with it. The following
table gives the model bench at ss, clean and with the fault.

| figure at ss | clean | fault |
|---|---|---|
| pump_gmtau_fc_per_v (fit) | 169.4 | 225.8 |
| bw_mhz at 247 MHz | 5.085 | 6.491 |
| bw_mhz at 250 MHz | 5.668 | 7.202 |
| bw_mhz at 253 MHz | 6.281 | 7.942 |
| pm_deg at 253 MHz | 58.65 | 55.14 |

The row loop_bandwidth (3.25-6.75 MHz) fails at ss with two of the three references out.
cold_lock and relock still pass, so the slip shows in the bandwidth alone.

- Run: `signoff sim -j 1 signoff/sumloc.toml model --corner ss` (model fitted to the
  schematic; the bench's plain point and its 125 °C point, which at ss are the same).
  Clean 13.4 CPU minutes and 13.7 minutes wall for both points (7.24 minutes for one), fault
  15.3 CPU minutes and 16.0 wall (8.32 minutes for one).
- The pump alone (`python3 benches/spicerun.py benches/sspd_pump_tb.sp --corner ss`, by
  hand) reads 87.2 fC/V clean and 111.9 fC/V with the fault, and 229 against 336 µW.

At tt the same fault reads 6.238, 6.440 and 6.629 MHz, against 5.10-5.43 MHz clean in the
datasheet's run CI (b1539f0), so tt stays inside the row by 0.12 MHz and the fault is caught
at ss alone. ff, clean at 4.55-4.85 MHz, was not run with the fault.

- Run: as above at tt, the plain point only, 8.84 minutes wall. The 125 °C point was
  stopped after 2.3 minutes, and the whole process had used 7.9 CPU minutes by then.

### 1.1 On the flat reference

With the flat reference the swing, and with it the crossover, fell at ss's own point
(3.81-4.63 MHz), so with the fault the corners' own points stayed inside the row
(ss 5.15-6.22 MHz, ff 5.43-6.52 MHz), and at ss and -40 °C the detector's fit stopped on
a step too small at ib_sspd.

- Fix: the fault is judged on loop_bandwidth_temp, whose ss and -40 °C point carries the
  highest crossover (6.50 MHz on the design, 6.83-7.78 MHz with the fault), and the
  detector fit's deck has 1 TOhm shunts so its sweep runs there. The design is unchanged.
- Run: `signoff sim signoff/sumloc.toml model --corner C [--at temp=-40]` on patched
  copies, the corners at 0bc3544 (before the 58 fF pulser, which lowers them) and ss at
  -40 °C at 4c29de3 (datasheet, run FA2).

## 2 Q outputs inverted in the divider (quad_q_inverted)

The Q output buffer of quad_div has its drains named the other way round from the I
buffer, XMB3 on q_p and XMB4 on q_n, in the schematic and in the layout's pin labels alike.
LVS still matches, and Q leads I by a quarter period instead of lagging it. The quad bench
simulates quad_div from its extraction, and signoff refuses an extraction that does not
match the schematic, so the patch changes both and its build (`make -B layout extracted`)
draws and extracts the divider again. A copy whose extraction and schematic disagreed gave
no figure here, only signoff's note that the netlist is not an extraction of the cell.
The following table gives err_ps of the quad bench, clean and with the fault.

| corner | clean err_ps | fault err_ps | lane swing, mV |
|---|---|---|---|
| tt | 0.139 | 125.228 | 240.1 |
| ss | 0.066 | 125.254 | 174.4 |
| ff | 0.104 | 125.144 | 247.2 |

The row quadrature (within ±2 ps) fails at every corner, by half an output period. Swing,
slope and power equal those of the clean chain at each corner, so the chain still divides.

- Run: `signoff sim -j 1 --samples 0 signoff/sumloc.toml quad --corner C` (quad_div
  extracted, the buffers schematic), C each corner in turn. The fault's bench takes 29-34 s
  of CPU and 29-33 s wall a corner, clean 25-32 s of CPU. The build takes 5.7 s.
- LVS: `Circuits match uniquely` in netgen's report of `signoff extract
  signoff/quad_div.toml quad_div` on the patched copy.

## 3 Running difference restarted (drift_restarted)

The count window restarts the reference side of its running difference at the end of every
window, as it restarts the window's own count. A frequency error too small to show in one
window then never builds up to the drift tolerance, which is the failure of section 1 of
the logic notes. `make rtl-tb` compiles `rtl/tb/tb_ctrl.sv` with `rtl/tb/plant.sv` and the
RTL in Icarus, runs every case of the testbench, prints each failed check and exits
non-zero when a case fails. The following table gives its result on both copies.

| copy | result | failed checks |
|---|---|---|
| clean | every case passed (21 cases) | none |
| fault | FAIL, exit 2 | ref_step: lock cleared within 5 us of the step, FLL re-armed, relocked on the new reference; wake_fallback: failed relock re-arms the FLL, then the search runs, locked again inside the window |

In the clean copy lock falls 2.39 µs after the 0.5 % reference step of case ref_step. With
the fault it is still high at the end of the 10 µs that the case watches, and after the
60 MHz shift of case wake_fallback the flag rises in the held band although the VCO is off
its target. The entry's `says` is the first failed check, `check lock cleared within 5 us
of the step: fail`.

- Run: `make rtl-tb` in each copy (Icarus 13.0). Clean 8.7 s of CPU and 8.7 s wall, fault
  12.4 s and 12.4 s.
