*-------------------------------------------------------------------------------
* fit_lpf.sp   loop filter with its pumps and varactors attached
*-------------------------------------------------------------------------------
* model/fits.py puts the corner's header and the leaf cells after the title and
* fills each field in braces.

.include {ROOT}/ip/vco.sp

*---- supply, bias legs, controls ------------------------------------------------
Vdd    vdd  0  {vdd}
Von    on   0  {vdd}
Iil    vdd  ib_lpf  {ileg}
Iip    vdd  ib_pump {ileg}
Vhold  hold 0  0
Ven    ens  0  {vdd}
Ren    ens  en 1k
Vp0    p0s  0  PWL(0 0 10n 0 11n {vdd} 4u {vdd} 4.001u 0)
Rp0    p0s  p0 1k
Vp1    p1s  0  PWL(0 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0)
Rp1    p1s  p1 1k

*---- filter ----------------------------------------------------------------------
XL in vtune hold p0 p1 wlo whi en ib_lpf vdd 0 lpf
Cwl    wlo   0  5f
Cwh    whi   0  5f

*---- its neighbours: both pumps' outputs (SSPD pump idle between pulses, FLL pump off)
*---- and both cores' varactors (oscillator off, tanks at vdd) ----------------------
Vhld   hld   0  0.35
XP hld hld 0 on 0 in ib_pump vdd 0 sspd_pump
XZ 0 0 in 0 0 vdd 0 dz_pump
XV pa na pb nb vtune 0 0 0 0 0 0 0 0 vdd 0 vco

*---- stimulus: AC current into in; vtune's DC level through Rf ---------------------
Iac    0    in  DC 0 AC 1
Vf     f    0   DC {v0}
Rf     f    vtune 1e9

.control
set num_threads=1
*---- impedance at the pump node, 1 kHz and 5 MHz -----------------------------------
ac lin 1 1k 1k
let z1r = real(v(in))
let z1i = imag(v(in))
echo "z1k_re = $&z1r"
echo "z1k_im = $&z1i"
ac lin 1 5meg 5meg
let z5r = real(v(in))
let z5i = imag(v(in))
echo "z5m_re = $&z5r"
echo "z5m_im = $&z5i"

*---- window trips: vtune forced through 1 kOhm -------------------------------------
alter rf = 1e3
dc vf 0.15 1.05 1m
let half = @vdd[dc]/2
meas dc th_lo_v find v(vtune) when v(wlo)=half fall=1
meas dc th_hi_v find v(vtune) when v(whi)=half rise=1

*---- presets from 0 V: 01 at 10 ns, 11 at 2 us, 10 at 4 us ------------------------
alter rf = 1e9
alter vf dc = 0
tran 2n 6u 0 {tmax}
set wr_singlescale
set wr_vecnames
wrdata {RUN}/presets.txt v(xl.c1) v(vtune)
.endc
.end
