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
* The quadrature divider loads core B more than the detector buffer and the /2 load core
* A, so core A carries the difference as a copy of the divider's clock input: a MIM into
* a gate held near threshold from ib_a. The series rsil gives a loss that rises at ss and
* falls at ff as the divider's does, and the two sides' currents cancel at ib_a.
XDCPA  pa   spa   cap_cmim        w=7.2u   l=7.2u       ; 22.9 fF, 184 uS a side at tt, 8 GHz
XDCNA  na   sna   cap_cmim        w=7.2u   l=7.2u
XDSPA  spa  dpa   vss  rsil       w=1u     l=2.3u       ; about 25 ohm
XDSNA  sna  dna   vss  rsil       w=1u     l=2.3u
XDRPA  dpa  ib_a  vss  rppd       w=0.5u   l=6.6u       ; about 3.5 kohm
XDRNA  dna  ib_a  vss  rppd       w=0.5u   l=6.6u
XDMPA  vss  dpa   vss  vss  sg13_lv_nmos  w=16u  l=0.18u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u  ; L as the divider's clock devices
XDMNA  vss  dna   vss  vss  sg13_lv_nmos  w=16u  l=0.18u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u

* wire load estimate, ~250 um of coupling trace
CWPA   pa   vss  10f
CWPB   pb   vss  10f
CWNA   na   vss  10f
CWNB   nb   vss  10f
.ends vco
