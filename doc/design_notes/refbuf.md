# Design notes: reference buffer

These are the failures met in designing refbuf, each with its cause, its fix and the run
that showed it. Every run is on the schematic.

## 1 Slow sampling clock

The sampler's clock ck fell 120 ps after ref_s, and ref_s itself rose in about 60 ps.

- Cause: ck came through three stages, and ref_s's driver was too weak for its load.
- Fix: sspd drives ck with one inverter from ref_s, and refbuf's ref_s driver is sized for
  about 60 fF (sspd's clock driver and 20 fF of wire).
- Run: `benches/sspd_tb.sp` at tt.

## 2 Standby power over its budget

refbuf drew 31 µW in standby, then 28 µW, against 25 µW.

- Cause: NAND gating behind a re-buffer made the whole reference path toggle in standby,
  and the first flip-flop was clocked through an extra inverter. In the 28 µW variant the
  first flip-flop cost 13.7 µW and the second, with clk_ctrl's load, 8.9 µW (found by
  removing parts in copies of the deck).
- Fix: small NOR gates on the input inverter for ref_s and ref_pfd, and the /4 clocked
  straight from that inverter, giving 24.6 µW at tt. At ff (1.26 V) it is 27.9 µW, and the
  standby row is judged at tt.
- Run: `benches/sspd_tb.sp` at tt and ff.
