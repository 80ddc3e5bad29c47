* coil: one core's differential tank coil of the SUMLOC oscillator, as a pi model.
*
* Ports: p, n tank ends; ct centre tap (vdd in vco.sp); vss substrate.
* The coil is drawn outside the IP's cells, so it stays a model: its ideal L, R and C are
* its nature. {coil_q} comes from the corner header (11 tt, 10 ss, 12 ff).
*
* Estimated geometry behind the values: a symmetric three-turn octagon on TopMetal2,
* about 200 um across, 8 um wide. Not extracted; the values are estimates.
*
*   L  = 2.0 nH differential: two halves of 0.588 nH (p-ct and ct-n) coupled with k = 0.7,
*        L = 2*Lh*(1+k). The strong coupling of a symmetric spiral leaves a small
*        common-mode inductance, Lh*(1-k)/2 = 88 pH, so the even-harmonic current pulses of
*        the class-C pair barely move the tank's common mode: a single-ended peak then is
*        vdd plus half the differential peak, the conservative case for device stress (R11).
*        2 nH resonates ~200 fF differential at 8 GHz: room for the bank, the varactor, the
*        pair and the 30 fF loads.
*   R  = 2*pi*8e9*L/coil_q series resistance at 8 GHz, half in each half.
*   Cox = 15 fF each side: TopMetal2 to substrate, ~3 aF/um2 over ~5000 um2 of trace.
*   Rsub = 500 ohm each side: substrate spreading resistance under the trace.

.subckt coil p n ct vss
.param ldiff=2n
.param kc=0.7
.param lhalf={ldiff/(2*(1+kc))}
.param rhalf={2*3.14159265*8e9*ldiff/coil_q/2}
L1 p p1 {lhalf}
R1 p1 ct {rhalf}
L2 ct n1 {lhalf}
R2 n1 n {rhalf}
K12 L1 L2 {kc}
* oxide and substrate branch of each end
Cox1 p s1 15f
Rsub1 s1 vss 500
Cox2 n s2 15f
Rsub2 s2 vss 500
.ends coil
