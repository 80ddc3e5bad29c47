* vco: the SUMLOC dual-core class-C oscillator (a level above the leaf cells; include
* coil.sp and vco_core.sp before it).
*
* Two identical cores, each with its own coil (centre tap at vdd) and its own bank, joined
* p to p and n to n by rppd resistors, so that the tank currents circulate locally and
* only a small balancing current crosses ("Dual-Core High-Swing Class-C VCO design",
* Section III). Core A (pa, na) drives the SSPD buffer and div_cml, core B (pb, nb) the
* quadrature divider; each tank carries a dummy so both see the same capacitance.
*
* Ports: pa na pb nb tanks; vtune; b0..b4 band code (b0 LSB, shared); en; ib_a, ib_b the
* two 10 uA bias legs; vdd, vss.

.subckt vco pa na pb nb vtune b0 b1 b2 b3 b4 en ib_a ib_b vdd vss
XLA pa na vdd vss coil
XLB pb nb vdd vss coil
XA pa na vtune b0 b1 b2 b3 b4 en ib_a vdd vss vco_core
XB pb nb vtune b0 b1 b2 b3 b4 en ib_b vdd vss vco_core
* coupling: 33 ohm each, ~1/25 of a tank's ~800 ohm differential Rp: holds the cores in
* phase (0.13 ps apart) with core B detuned by 8 fF a side, ~1 % of its frequency (schematic;
* docs/blocks/vco.md), while matched cores pass no current through it; 10u x 1u keeps the
* rppd short and its own capacitance ~1 fF
XRCP pa pb vss rppd w=10u l=1u
XRCN na nb vss rppd w=10u l=1u
* estimated wire loads: the coupling traces run ~250 um between the two coils
CWPA pa vss 10f
CWPB pb vss 10f
CWNA na vss 10f
CWNB nb vss 10f
.ends vco
