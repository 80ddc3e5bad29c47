*-------------------------------------------------------------------------------
* coil.sp   one core's tank coil, pi model
*-------------------------------------------------------------------------------
* The coil is drawn outside the IP's cells, so it stays a model. Values are estimates for
* a symmetric three-turn octagon on TopMetal2, ~200 um across, 8 um wide; {coil_q} comes
* from the corner header.

.subckt coil p n ct vss

*---- inductance ---------------------------------------------------------------
* Two halves coupled with k = 0.7 as in a symmetric spiral. The small common-mode
* inductance keeps the class-C even harmonics off the tank's common mode, so a side
* peaks at vdd plus half the differential swing.
.param ldiff = 2n                                      ; 200 fF resonates at 8 GHz
.param kc    = 0.7
.param lhalf = {ldiff/(2*(1+kc))}
.param rhalf = {2*3.14159265*8e9*ldiff/coil_q/2}       ; Q set at 8 GHz
L1     p    p1   {lhalf}
R1     p1   ct   {rhalf}
L2     ct   n1   {lhalf}
R2     n1   n    {rhalf}
K12    L1   L2   {kc}

*---- oxide and substrate ------------------------------------------------------
Cox1   p    s1   15f                                   ; ~3 aF/um2 over ~5000 um2
Rsub1  s1   vss  500
Cox2   n    s2   15f
Rsub2  s2   vss  500
.ends coil
