*-------------------------------------------------------------------------------
* fit_bias.sp   bias block legs at the corner
*-------------------------------------------------------------------------------
* model/fits.py puts the corner's header and the leaf cells after the title. Each leg
* feeds a source at a mid pin voltage of the receiving diodes. The beta multiplier's
* legs and the temperature-flat reference's legs are averaged apart.

Vdd    vdd  0  {vdd}
Von    on   0  {vdd}
XB on on on on on on on ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad ib_prei ib_preq
+  ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vdd 0 bias
Va   ib_vcoa 0 {vpin}
Vs   ib_sspd 0 {vpin}
Vp   ib_pump 0 {vpin}
Vf   ib_fll  0 {vpin}
Vd   ib_div  0 {vpin}
Vl   ib_lpf  0 {vpin}
Vq   ib_quad 0 {vpin}
Rl1  ib_vcob 0 1k
Rl2  ib_prei 0 1k
Rl3  ib_preq 0 1k
Rl4  ib_c0i  0 1k
Rl5  ib_c0q  0 1k
Rl6  ib_c1i  0 1k
Rl7  ib_c1q  0 1k
Rl8  ib_c2i  0 1k
Rl9  ib_c2q  0 1k
Rl10 ib_c3i  0 1k
Rl11 ib_c3q  0 1k

.control
set num_threads=1
op
let beta_ua = 1e6*(i(vp) + i(vd) + i(vl) + i(vq))/4
let flat_ua = 1e6*(i(va) + i(vs) + i(vf))/3
echo "beta_ua = $&beta_ua"
echo "flat_ua = $&flat_ua"
.endc
.end
