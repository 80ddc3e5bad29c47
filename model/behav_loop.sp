* SUMLOC behavioural sampling loop (model, phase domain): lock from a phase step
*
* The behavioural model of the locked loop, not the IP: ideal sources, an ideal
* sample-and-hold and a behavioural pump stand in for sspd, sspd_pump and vco.
* The VCO phase is a slow node (th, 1 V = 1 ps of VCO time at f0 = n*f_ref); the
* sampling and the pump pulse run once a reference cycle, as in the circuit, so
* the deck can be compared with the transistor loop cycle by cycle.
*
* Rendered and run by model/run_behav.py, which fills every {name} below from
* PARAMS in model/loop.py (plus err0_ps and tstop_s) and puts the corner's
* header after this title line, as benches/spicerun.py does.  By hand:
*   python3 benches/spicerun.py model/behav_loop.sp --corner tt --dir runs/model/behav \
*     --set fref_hz=250e6 --set n=32 ... (every name in the .param lines below)
*
* Sign convention of the IP: th > 0 = VCO late.  At the reference edge
* vp - vn = asamp*sin(-2*pi*f0*th), hp - hn holds it, the pump drives gm*(hn - hp)
* into the filter during the pulse, so a late VCO raises vtune; kvco > 0.

.param fref={fref_hz} nn={n} kvco={kvco_hz_per_v} v0={v0_v} asamp={as_v}
.param taup={tau_p_s} gm={gm_s} rf={r_ohm} cf1={c1_f} cf2={c2_f} tpd={pulse_delay_s}
.param tref={1/fref} f0={nn*fref}
.param tedge=0.5n           ; first reference edge (50 % point); the VCO runs free before it
.param tedg=20p             ; reference rise and fall time
.param tap=20p              ; sampling aperture: track from the edge for tap, then hold
.param tpe=10p              ; pump pulse rise and fall; flat part taup - tpe keeps its area taup

* reference, 250 MHz, 0-1.2 V; its 50 % rising point is the reference edge
Vref ref_s 0 PULSE(0 1.2 {tedge-tedg/2} {tedg} {tedg} {tref/2-tedg} {tref})

* VCO phase, slow: d th/dt = -(f_vco - f0)/f0, in ps per second, f_vco = f0 + kvco*(vtune - v0)
Cth th 0 1p                 ; scale only: the B-source current is Cth * d th/dt
Bvco 0 th I = 1p * (-1e12 * kvco * (v(vtune) - v0) / f0)
Rth th 0 1e15               ; DC path only (time constant 1000 s)
Bf fvco 0 V = (f0 + kvco * (v(vtune) - v0)) / 1e9   ; VCO frequency in GHz, for display

* vp - vn of core A at the reference edge (amplitude at the sampler, buffer gain included)
Bvd vd 0 V = -asamp * sin(2 * pi * f0 * v(th) * 1e-12)

* ideal sample-and-hold: track for tap from the reference edge, then hold until the next
Vsamp samp 0 PULSE(0 1 {tedge-1p} 2p 2p {tap-2p} {tref})
Ssh vd hold samp 0 swsh
.model swsh sw vt=0.5 vh=0.2 ron=10 roff=1e15
Chold hold 0 100f           ; ron*chold = 1 ps: settles in the 20 ps aperture
Vcm cm 0 0.6
Ehp hp cm hold 0 0.5        ; hp - hn = held vp - vn, about a 0.6 V common mode
Ehn hn cm hold 0 -0.5

* pump pulse: tpd after the edge, area taup, every reference cycle
Vpulse pulse 0 PULSE(0 1 {tedge+tpd} {tpe} {tpe} {taup-tpe} {tref})
Bpump 0 in I = gm * (v(hn) - v(hp)) * v(pulse)

* loop filter: C2 at the pump node, R + C1 to ground; vtune = in (no ripple pole)
C2 in 0 {cf2}
R1 in mid {rf}
C1 mid 0 {cf1}
Vv0 v0n 0 {v0}
Rlk mid v0n 1e15            ; DC path only
Vtn vtune in 0              ; vtune = in

.ic v(th)={err0_ps} v(in)={v0_v} v(mid)={v0_v} v(hold)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5 abstol=1e-15 trtol=1
tran 1p {tstop_s} 0 20p
wrdata {RUN}/behav_loop.txt v(ref_s) v(th) v(vtune) v(mid) v(hold) v(hp) v(hn) v(pulse) v(fvco)
quit
.endc

.end
