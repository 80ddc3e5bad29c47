*-------------------------------------------------------------------------------
* sspd_pump.sp   pulsed transconductance pump of the sampling loop
*-------------------------------------------------------------------------------
* While pulse and en are high, out sources Gm*(hn - hp); otherwise out is high-Z.
* The pair and mirrors run whenever en is high, so they have settled on the held value
* before the pulse, which only closes a switch in each output device's source. Between
* pulses a pass gate ties each output source to its gate, so the device is off at once
* and its source charge goes to the diode, not to out. I1 (hp side) reaches out through
* an NMOS and a PMOS mirror, I2 (hn side) through one NMOS mirror: I_out = I1 - I2.
* Output compliance 0.25-0.95 V. en low: reference and tails off, diode gates at the rails.
* hold high: no pulse reaches the switches, so a wake's pump lead settles the bias while
* the filter is held, and nothing is pumped into the follower's node.

.subckt sspd_pump hp hn pulse en hold out ib vdd vss

*---- bias: ib to the PMOS tail mirror -----------------------------------------------
XM1  ib   ib   vss  vss  sg13_lv_nmos  w=2u    l=0.5u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; 10 uA reference, long L for matching
XM2  ib   enb  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u   pd=1.28u    ; en low: reference off
XM3  tb   ib   vss  vss  sg13_lv_nmos  w=2u    l=0.5u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM4  tb   tb   vdd  vdd  sg13_lv_pmos  w=4u    l=0.5u  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XM5  tb   en   vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u   pd=1.28u    ; en low: tails off

*---- degenerated PMOS pair ------------------------------------------------------------
XM6  s1   tb   vdd  vdd  sg13_lv_pmos  w=20u   l=0.5u  ng=2 as=6.8p  ad=3.8p  ps=41.36u  pd=20.76u  ; tail 1, 50 uA (5 x XM4)
XM7  s2   tb   vdd  vdd  sg13_lv_pmos  w=20u   l=0.5u  ng=2 as=6.8p  ad=3.8p  ps=41.36u  pd=20.76u  ; tail 2
XM8  d1   hp   s1   s1   sg13_lv_pmos  w=6u    l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u  pd=6.76u   ; bulk to source: no body effect at 0.35 V in
XM9  d2   hn   s2   s2   sg13_lv_pmos  w=6u    l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u  pd=6.76u
XR1  s1   s2   vss       rppd          w=0.5u  l=8.3u                                             ; 4.4 kOhm: Gm = 2/(R + 2/gm), linear over +-0.3 V

*---- mirrors ----------------------------------------------------------------------------
XM10 d1   d1   dn1  vss  sg13_lv_nmos  w=4u    l=0.26u as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u    ; L = 0.26 um for the Vds error of XM12
XM11 d2   d2   dn2  vss  sg13_lv_nmos  w=8u    l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u  pd=8.76u   ; = XM15
XM12 p1   d1   dn3  vss  sg13_lv_nmos  w=4u    l=0.26u as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XM13 p1   p1   pp1  vdd  sg13_lv_pmos  w=24u   l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u  pd=26.28u  ; = XM14

*---- always-on copies of the output switches, so each diode sees the switch's drop -------
XM31 dn1  vdd  vss  vss  sg13_lv_nmos  w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XM32 dn2  vdd  vss  vss  sg13_lv_nmos  w=8u    l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u  pd=8.76u
XM33 dn3  vdd  vss  vss  sg13_lv_nmos  w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XM34 pp1  vss  vdd  vdd  sg13_lv_pmos  w=12u   l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u  pd=12.76u

*---- output devices: gates on the diodes, sources switched by the pulse -----------------
XM14 out  p1   ps1  vdd  sg13_lv_pmos  w=24u   l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u  pd=26.28u  ; Vsd(sat) ~ 0.15 V: saturated at 0.95 V out, 1.14 V supply
XM15 out  d2   ns1  vss  sg13_lv_nmos  w=8u    l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u  pd=8.76u   ; saturated down to 0.25 V out
XM17 ps1  pbi  vdd  vdd  sg13_lv_pmos  w=12u   l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u  pd=12.76u  ; source switch of XM14, ~10 mV drop
XM18 ns1  pi   vss  vss  sg13_lv_nmos  w=8u    l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u  pd=8.76u   ; source switch of XM15
XM35 ps1  pbi  p1   vss  sg13_lv_nmos  w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; between pulses ps1 to XM14's gate
XM37 ps1  pi   p1   vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM36 ns1  pbi  d2   vss  sg13_lv_nmos  w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; between pulses ns1 to XM15's gate
XM38 ns1  pi   d2   vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XC1  p1   pbi            cap_cmim      w=1.5u  l=1.5u                                             ; 3.6 fF: takes back the charge ps1's rise puts on p1
XM19 p1   en   vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u   pd=1.28u    ; en low: XM14 off
XM16 d2   enb  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u   pd=1.28u    ; en low: XM15 off

*---- control: pi = pulse and en and not hold; pbi its complement, edge-aligned with pi ----
XM20 x    pulse cn  vss  sg13_lv_nmos  w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; pulse on top of the stack: its edge as with two inputs
XM21 cn   en   cn2  vss  sg13_lv_nmos  w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u    ; static inputs twice as wide: stack as strong as 2u + 2u
XM39 cn2  hldb vss  vss  sg13_lv_nmos  w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XM22 x    pulse vdd vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM23 x    en   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM40 x    hldb vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; hold high: x high, switches open
XM24 pi   x    vss  vss  sg13_lv_nmos  w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; into XM18, ~15 fF
XM25 pi   x    vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XM28 pbi  vdd  x    vss  sg13_lv_nmos  w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; pbi = x through an on pass gate: the delay of XM24/25
XM29 pbi  vss  x    vdd  sg13_lv_pmos  w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XM26 enb  en   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XM27 enb  en   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XM41 hldb hold vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; hold inverter, static
XM42 hldb hold vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

.ends sspd_pump
