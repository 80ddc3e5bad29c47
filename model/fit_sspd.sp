*-------------------------------------------------------------------------------
* fit_sspd.sp   reference buffer, detector, pump and filter, swept in phase
*-------------------------------------------------------------------------------
* model/fits.py puts the corner's header and the leaf cells after the title and
* fills each field in braces. The filter's node is held at the lock voltage: over one
* cycle a pulse moves it by millivolts, and the charge is read from the source.

*---- supply, enables, bias legs at the bias block's own currents -------------
Vdd    vdd  0  {vdd}
Von    on   0  {vdd}
Iibs   vdd  ib_sspd {iflat}
Iibp   vdd  ib_pump {ileg}

*---- reference: 0/vdd, 100 ps edges, through 50 Ohm ------------------------------
Vref   rsrc 0  PULSE(0 {vdd} 0.2n 100p 100p 1.9n 4n)
Rref   rsrc ref_in 50
Cpad   ref_in 0 100f
XR ref_in ref_s ref_pfd clk_ctrl on vdd 0 refbuf
Cwrs   ref_s    0  20f
Cwrp   ref_pfd  0  25f
Cwck   clk_ctrl 0  20f

*---- oscillator: the tank's amplitude through its impedance, placed by .control ---
Vsp    psrc 0  DC {vdd} AC 0.5     SIN({vdd}  0.3 8e9 100n 0 0)
Vsn    nsrc 0  DC {vdd} AC 0.5 180 SIN({vdd} -0.3 8e9 100n 0 0)
Rsp    psrc vp 140
Rsn    nsrc vn 140
Cwvp   vp   0  5f
Cwvn   vn   0  5f

*---- detector and pump into the filter node at its operating point --------------
XS vp vn ref_s hp hn pulse on ib_sspd vdd 0 sspd
Cwhp   hp    0  5f
Cwhn   hn    0  5f
Cwpl   pulse 0  10f
XP hp hn pulse on 0 out ib_pump vdd 0 sspd_pump
Cwo    out   0  20f
Vq     out   lf 0
Vlf    lf    0  {v0}

.control
set num_threads=1
* 1 TOhm from every node to ground: at ss and -40 C a pump with twice its tail current
* stopped the sweep on a step too small at ib_sspd without it.
option method=trap rshunt=1e12

*---- pin amplitude and delay against the sources at 8 GHz ------------------------
ac lin 1 8e9 8e9
let w = 2*pi*8e9
let gain = mag((v(vp) - v(vn))/(v(psrc) - v(nsrc)))
let tpin = -phase((v(vp) - v(vn))/(v(psrc) - v(nsrc)))/w
set gain = "$&gain"
set tpin = "$&tpin"

*---- where the ref_s edge falls at this corner ------------------------------------
tran 5p 4.6n 0 20p
let vh = @vdd[dc]/2
meas tran trs when v(ref_s)=vh rise=2
let t0 = trs - 4n
set t0 = "$&t0"

*---- the oscillator slides by {ramp_ps} ps a cycle; cycle {k_mid} sees {d_mid_ps} ps --
let tr = 4n
let s = {ramp_ps}*1e-12
let fv = {n}/(tr + s)
let td = $t0 + {d_mid_ps}*1e-12 - {k_mid}*s - $tpin
let a = {amp_v}/(2*$gain)
let na = -a
let vc = @vdd[dc]
alter @vsp[sin] = [ $&vc $&a $&fv $&td 0 0 ]
alter @vsn[sin] = [ $&vc $&na $&fv $&td 0 0 ]
tran {tstep} {tstop} 0 {tstep}
set wr_singlescale
set wr_vecnames
let vpn = v(vp) - v(vn)
let hd = v(hp) - v(hn)
wrdata {RUN}/sweep.txt vpn v(ref_s) hd v(pulse) i(vq)
.endc
.end
