# rtl: SUMLOC control logic

Synthesisable SystemVerilog, top `sumloc_ctrl`, clocked by clk_ctrl (f_ref/4) and by the
/64 tap. Its ports, states, registers and crossings are described in `doc/logic.md`.

The testbenches are in `tb/`, as listed in the following table.

| file | use |
|---|---|
| `tb/tb_ctrl.sv`, `tb/plant.sv` | unit testbench around a behavioural plant, one case a run (`+case=NAME`) |
| `tb/tb_reset.sv` | reset test from X, prints reset_unknown |
| `tb/cosim_smoke.sp` | `model/ctrl_cosim.sv` under ngspice d_cosim with ideal clocks |

`python3 -m pytest tests/test_logic.py` runs every case, the reset test and the synthesis
check, and `python3 benches/logic.py` is the signoff bench `logic`. For the smoke deck,
compile `iverilog -g2012 -o ctl.vvp model/ctrl_cosim.sv rtl/*.sv` in a run folder and run
`ngspice -b` on the deck there.
