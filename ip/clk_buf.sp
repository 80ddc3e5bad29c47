*-------------------------------------------------------------------------------
* clk_buf.sp   CML lane clock buffer
*-------------------------------------------------------------------------------
.subckt clk_buf inp inn outp outn en ib vdd vss

*---- enable -------------------------------------------------------------------
XMEP   enb  en   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u   ; minimum inverter
XMEN   enb  en   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XMOFF  ib   enb  vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u   ; grounds the mirror gate when en is low

*---- bias ---------------------------------------------------------------------
XM0  ib    ib  vss  vss  sg13_lv_nmos  w=0.5u  l=0.35u  ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    ; reference diode, 10 uA
XMT  tail  ib  vss  vss  sg13_lv_nmos  w=36u   l=0.35u  ng=9  as=7.44p  ad=7.44p  ps=43.72u  pd=43.72u   ; 72 x, about 0.8 mA; Vdsat 0.15 V under sources at 0.35 V

*---- stage --------------------------------------------------------------------
* 20 x 0.2 um gives the 4 um^2 that the lane's matching needs (3.9 mV um a device, 2.8 mV
* the pair). L = 0.2 um, where Vt is lowest, gives the most gm for that area and input C.
XMI1  outn  inp  tail  vss  sg13_lv_nmos  w=20u  l=0.2u  ng=4  as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u
XMI2  outp  inn  tail  vss  sg13_lv_nmos  w=20u  l=0.2u  ng=4  as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u
XRL1  vdd  outp  vss  rppd  w=4u  l=6u                                                                  ; 405 Ohm, +-0.32 V differential; 4 um wide for matching
XRL2  vdd  outn  vss  rppd  w=4u  l=6u

*---- wire estimates -----------------------------------------------------------
CWO1  outp  vss  20f   ; 100 um to the lane's samplers
CWO2  outn  vss  20f
.ends clk_buf
