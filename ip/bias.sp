*-------------------------------------------------------------------------------
* bias.sp   beta multiplier and temperature-flat reference, switched legs
*-------------------------------------------------------------------------------
.subckt bias en_vco en_sspd en_pump en_fll en_div en_lpf en_clk
+ ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad ib_prei ib_preq
+ ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vdd vss

*---- core ---------------------------------------------------------------------
* The core and its start-up stay on in standby, as does the flat reference below.
* I = dVgs(M1, M2) / Rs with M2 = 8 x M1.
XM1  vbn  vbn  vss  vss  sg13_lv_nmos  w=2u   l=2u  ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; moderate inversion at 5 uA, long L for output resistance
XM2  vbp  vbn  nrs  vss  sg13_lv_nmos  w=16u  l=2u  ng=8  as=3.64p  ad=3.04p  ps=23.64u  pd=19.04u   ; K = 8 fingers of M1, common centroid
XRS  nrs  vss  vss  rppd  w=1u  l=101u                                                               ; 101 squares, about 26 kOhm and 5 uA a branch at tt
XM3  vbp  vbp  vdd  vdd  sg13_lv_pmos  w=8u   l=2u  ng=2  as=2.72p  ad=1.52p  ps=17.36u  pd=8.76u    ; low overdrive keeps the legs saturated at 0.8 V pins, 1.14 V
XM4  vbn  vbp  vdd  vdd  sg13_lv_pmos  w=8u   l=2u  ng=2  as=2.72p  ad=1.52p  ps=17.36u  pd=8.76u    ; equal to M3

*---- start-up -----------------------------------------------------------------
XRSU  vdd  su  vss  rppd  w=0.5u  l=1000u                                                            ; 2000 squares, about 520 kOhm, 2.3 uA once running
XMS2  su   vbn  vss  vss  sg13_lv_nmos  w=1u  l=1u    ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; pulls su low once vbn is up
XMS1  vbp  su   vbn  vss  sg13_lv_nmos  w=1u  l=0.5u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; feeds vbn while the core is off

*---- flat reference -----------------------------------------------------------
* I = Vgs(MQ1) / RQ. At 2.6 uA MQ1 sits near its zero-temperature-coefficient point, so
* the sum of its Vth fall and overdrive rise tracks the resistor within 0.5 % from -40 to
* 125 C. MQS sinks a fixed share of the beta multiplier's current from vbq, so the cell
* cannot rest at zero while the beta multiplier runs, which makes MQS its start-up.
XMQ3  vbq  vbq  vdd  vdd  sg13_lv_pmos  w=4u    l=2u   ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    ; one finger of the flat legs
XMQ4  qy   vbq  vdd  vdd  sg13_lv_pmos  w=4u    l=2u   ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
XMQ1  qy   qa   vss  vss  sg13_lv_nmos  w=1u    l=4u   ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u    ; W/L 1/4 places 2.6 uA near zero TC
XMQ2  vbq  qy   qa   vss  sg13_lv_nmos  w=8u    l=1u   ng=4  as=2.12p   ad=1.52p   ps=14.12u  pd=9.52u    ; low Vgs keeps MQ4 saturated at ss, -40 C
XRQ   qa   vss  vss  rppd  w=0.5u  l=378u                                                                 ; 756 squares, about 197 kOhm
XMQS  vbq  vbn  vss  vss  sg13_lv_nmos  w=0.3u  l=20u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u    ; under 0.1 uA

*---- wire estimates -----------------------------------------------------------
XCWP  vbp    vss  cparasitic  c=15f   ; vbp past the seven group switches, 60 um metal2
XCWC  g_clk  vss  cparasitic  c=25f   ; clock group gate line along 11 legs, 120 um metal2
XCWQ  vbq    vss  cparasitic  c=10f   ; vbq to three group switches, 40 um metal2

*---- group enables ------------------------------------------------------------
* en high passes vbq (vco, sspd, fll) or vbp (the others) to the group's gate line and en
* low pulls that line to vdd, so no inverter is needed per group.
XNP1  vbq     en_vco   g_vco   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; pass, carries no DC current
XPU1  g_vco   en_vco   vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   ; pull-up, charges one gate line
XNP2  vbq     en_sspd  g_sspd  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XPU2  g_sspd  en_sspd  vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XNP3  vbp     en_pump  g_pump  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XPU3  g_pump  en_pump  vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XNP4  vbq     en_fll   g_fll   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XPU4  g_fll   en_fll   vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XNP5  vbp     en_div   g_div   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XPU5  g_div   en_div   vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XNP6  vbp     en_lpf   g_lpf   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XPU6  g_lpf   en_lpf   vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XNP7  vbp     en_clk   g_clk   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XPU7  g_clk   en_clk   vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

*---- legs ---------------------------------------------------------------------
* XL01, XL02, XL03 and XL05 are the flat legs, 4 x MQ3; the others are 2 x M3.
XL01  ib_vcoa  g_vco   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u   ; 4 fingers of M3's finger, 10 uA; L = 2u over 0.3-0.8 V pins
XL02  ib_vcob  g_vco   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL03  ib_sspd  g_sspd  vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL04  ib_pump  g_pump  vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL05  ib_fll   g_fll   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL06  ib_div   g_div   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL07  ib_lpf   g_lpf   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL08  ib_quad  g_clk   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL09  ib_prei  g_clk   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL10  ib_preq  g_clk   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL11  ib_c0i   g_clk   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL12  ib_c0q   g_clk   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL13  ib_c1i   g_clk   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL14  ib_c1q   g_clk   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL15  ib_c2i   g_clk   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL16  ib_c2q   g_clk   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL17  ib_c3i   g_clk   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
XL18  ib_c3q   g_clk   vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
.ends bias
