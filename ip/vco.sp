*-------------------------------------------------------------------------------
* vco.sp   dual-core oscillator, two cores with coils and coupling
*-------------------------------------------------------------------------------
* A level above the leaf cells: include coil.sp and vco_core.sp first. Core A (pa, na)
* drives the detector and the /2, core B (pb, nb) the quadrature divider.

.subckt vco pa na pb nb vtune b0 b1 b2 b3 b4 en ib_a ib_b vdd vss

*---- cores --------------------------------------------------------------------
XLA    pa   na   vdd  vss  coil
XLB    pb   nb   vdd  vss  coil
XA     pa   na   vtune  b0  b1  b2  b3  b4  en  ib_a  vdd  vss  vco_core
XB     pb   nb   vtune  b0  b1  b2  b3  b4  en  ib_b  vdd  vss  vco_core

*---- coupling -----------------------------------------------------------------
* 33 ohm is ~1/25 of a tank's Rp: it holds the cores in phase with 1 % of detuning, and
* matched cores pass no current through it.
XRCP   pa   pb   vss  rppd      w=10u    l=1u
XRCN   na   nb   vss  rppd      w=10u    l=1u

*---- load dummy ---------------------------------------------------------------
* The detector buffer and the /2 put 38 fF on each side of core A, the quadrature
* divider 29 fF on core B, at every corner. The difference is padded on core B.
XDPB   pb   vss  cap_cmim       w=2.4u   l=2.4u         ; 9 fF
XDNB   nb   vss  cap_cmim       w=2.4u   l=2.4u

* wire load estimate, ~250 um of coupling trace
CWPA   pa   vss  10f
CWPB   pb   vss  10f
CWNA   na   vss  10f
CWNB   nb   vss  10f
.ends vco
