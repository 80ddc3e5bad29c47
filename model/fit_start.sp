*-------------------------------------------------------------------------------
* fit_start.sp   dual-core oscillator waking from standby
*-------------------------------------------------------------------------------
* model/fits.py puts the corner's header and the leaf cells after the title and
* fills each field in braces. A 20 aC differential charge into each tank at the
* edge stands for the noise that starts a real oscillator. The run stops a set time
* after pa first swings above its trip, because the settled swing costs the most.

.include {ROOT}/ip/vco.sp

Vdd    vdd  0  {vdd}
Vtune  vtune 0 {vt}
Ven    en   0  PULSE(0 {vdd} 2n 50p 50p 1 2)
Vb0    b0   0  {b0}
Vb1    b1   0  {b1}
Vb2    b2   0  {b2}
Vb3    b3   0  {b3}
Vb4    b4   0  {b4}
* the legs switch on with en, as the bias block's
Iva    vdd  ib_a PULSE(0 {iflat} 2n 50p 50p 1 2)
Ivb    vdd  ib_b PULSE(0 {iflat} 2n 50p 50p 1 2)
XV pa na pb nb vtune b0 b1 b2 b3 b4 en ib_a ib_b vdd 0 vco

*---- the loads a side: detector and divider, quadrature divider ---------------
* Core A's dummy is in vco.sp; core B's divider is its capacitance and loss to vdd.
Cla    pa   0    {c_load_a}
Cna    na   0    {c_load_a}
Clb    pb   0    {c_load_b}
Cnb    nb   0    {c_load_b}
Rlb    pb   vdd  {r_load_b}
Rnb    nb   vdd  {r_load_b}
Ika    na   pa PULSE(0 1u 2n 5p 5p 20p 1)
Ikb    nb   pb PULSE(0 1u 2n 5p 5p 20p 1)

.control
set num_threads=1
option method=trap
stop when v(pa) > {trip}
tran {tstep} {tstop} 0 {tstep}
let t_on = time[length(time) - 1]
if t_on < {tstop} - 1n
  let t_off = t_on + {tail}
  delete all
  stop when time > $&t_off
  resume
end
set wr_singlescale
set wr_vecnames
let vda = v(pa) - v(na)
wrdata {RUN}/start.txt vda
.endc
.end
