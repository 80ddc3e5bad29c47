* bias: self-biased beta-multiplier current reference of SUMLOC, with start-up.
*
* The core (M1-M4, Rs) and its start-up stay on in standby. Eighteen PMOS mirror
* legs source ~10 uA each into the receiving block's NMOS diode (pin at 0.3-0.8 V).
* Each enable switches its legs off at the source: en high passes the mirror gate
* line vbp to the group's leg gates through an NMOS; en low opens that NMOS and a
* PMOS pulls the group's gates to vdd. No inverter is needed per group.
*
* Core: I = dVgs(M1,M2)/Rs, M2 = 8 x M1 (K = 8), ~5 uA a branch at tt; a leg is
* 2 x M3, so ~10 uA. gm of a device at a fixed W/L is set by 1/Rs (constant gm).
*
* Ports: 7 enables, 18 current outputs, supplies last.
.subckt bias en_vco en_sspd en_pump en_fll en_div en_lpf en_clk
+ ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad ib_prei ib_preq
+ ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vdd vss

* ---- core ----
* M1: reference diode, W/L = 2/2 keeps it in moderate inversion at 5 uA; L = 2u for
* output resistance so the M2/M4 drain voltages matter little.
XM1 vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* M2: 8 fingers of M1's finger (K = 8, common-centroid in layout); dVgs ~ 0.13 V on Rs.
XM2 vbp vbn nrs vss sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* Rs: rppd 101 squares (~26 kOhm at tt) sets ~5 uA a branch; w = 1u for matching.
XRS nrs vss vss rppd w=1u l=101u
* M3: PMOS diode of the mirror, two 4u/2u fingers: low overdrive at 5 uA leaves the legs
* in saturation with the pin at 0.8 V and vdd at 1.14 V; L = 2u like the legs.
XM3 vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* M4: equal to M3, returns the current to M1.
XM4 vbn vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ---- start-up ----
* RSU: rppd 2000 squares (~520 kOhm) pulls su high when the core is off; ~2.3 uA when
* running, the price of start-up (~2.8 uW).
XRSU vdd su vss rppd w=0.5u l=1000u
* MS2: pulls su to ~20 mV once vbn is up; W/L = 1/1 sinks 2.3 uA with margin at every corner.
XMS2 su vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MS1: injects current from vbp into vbn while su is high (core off); off once su is low.
XMS1 vbp su vbn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- wire loads (estimates) ----
* vbp runs past the seven group switches: ~60 um of metal2.
XCWP vbp vss cparasitic c=15f
* the clock group's gate line runs along its 11 legs: ~120 um of metal2.
XCWC g_clk vss cparasitic c=25f

* ---- group enables: NMOS pass (W = 1u, min L: carries no DC current) and PMOS pull-up
* (W = 0.5u, min L: only charges a gate line) ----
XNP1 vbp en_vco g_vco vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPU1 g_vco en_vco vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNP2 vbp en_sspd g_sspd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPU2 g_sspd en_sspd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNP3 vbp en_pump g_pump vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPU3 g_pump en_pump vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNP4 vbp en_fll g_fll vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPU4 g_fll en_fll vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNP5 vbp en_div g_div vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPU5 g_div en_div vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNP6 vbp en_lpf g_lpf vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPU6 g_lpf en_lpf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNP7 vbp en_clk g_clk vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPU7 g_clk en_clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- legs: each four fingers of M3's finger (2 x 5 uA = 10 uA); L = 2u for output
* resistance over the pin's 0.3-0.8 V; W*L = 32 um^2 for matching ----
XL01 ib_vcoa g_vco vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL02 ib_vcob g_vco vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL03 ib_sspd g_sspd vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL04 ib_pump g_pump vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL05 ib_fll g_fll vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL06 ib_div g_div vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL07 ib_lpf g_lpf vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL08 ib_quad g_clk vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL09 ib_prei g_clk vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL10 ib_preq g_clk vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL11 ib_c0i g_clk vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL12 ib_c0q g_clk vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL13 ib_c1i g_clk vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL14 ib_c1q g_clk vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL15 ib_c2i g_clk vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL16 ib_c2q g_clk vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL17 ib_c3i g_clk vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XL18 ib_c3q g_clk vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
.ends bias
