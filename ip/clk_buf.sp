*-------------------------------------------------------------------------------
* clk_buf.sp   AC-coupled CML lane clock buffer
*-------------------------------------------------------------------------------
.subckt clk_buf inp inn outp outn en ib vdd vss

*---- enable -------------------------------------------------------------------
XMEP    enb  en   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u   ; minimum inverter
XMEN    enb  en   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XMOFF   ib   enb  vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u   ; both mirror gates to vss when en is low
XMOFF2  nb   enb  vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u

*---- bias ---------------------------------------------------------------------
* The lane's I and Q delays follow their tails (about 0.02-0.03 ps per %), so the
* reference is 4 um^2, which holds the tail to about 2 % a lane. The tail's 260 um^2 of
* gate would take over 100 ns to charge from 10 uA, so a x10 step drives it with 100 uA.
XM0   ib    ib  vss  vss  sg13_lv_nmos  w=2u    l=2u  ng=1   as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u    ; reference diode, 10 uA
XM1   pb    ib  vss  vss  sg13_lv_nmos  w=20u   l=2u  ng=10  as=4.4p   ad=3.8p   ps=28.4u    pd=23.8u    ; x10
XMP1  pb    pb  vdd  vdd  sg13_lv_pmos  w=20u   l=0.5u  ng=4  as=5.3p  ad=3.8p   ps=32.12u   pd=21.52u   ; 1:1 of 100 uA
XMP2  nb    pb  vdd  vdd  sg13_lv_pmos  w=20u   l=0.5u  ng=4  as=5.3p  ad=3.8p   ps=32.12u   pd=21.52u
XM2   nb    nb  vss  vss  sg13_lv_nmos  w=18u   l=2u  ng=9   as=3.72p  ad=3.72p  ps=21.86u   pd=21.86u   ; tail diode, 2 um fingers as the tail
XMT   tail  nb  vss  vss  sg13_lv_nmos  w=128u  l=2u  ng=32  as=26.5p  ad=26.5p  ps=152u     pd=152u     ; x7.1, about 0.72 mA as before

*---- common mode replicas -----------------------------------------------------
* Gates and lane both sit at the output's own level, vdd less half the tail times the
* load, from 11 uA into 36 times the load.
XMRI  vci  nb   vss  vss  sg13_lv_nmos  w=2u    l=2u  ng=1   as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u    ; about 11 uA each
XMRO  vco  nb   vss  vss  sg13_lv_nmos  w=2u    l=2u  ng=1   as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u
XRRI  vdd  vci  vss  rppd  w=0.5u  l=28u                                                                    ; 14.5 kOhm
XRRO  vdd  vco  vss  rppd  w=0.5u  l=28u
XCRI  vci  vss  vss  vss  sg13_lv_nmos  w=5u  l=5u  ng=1  as=1.7p  ad=1.7p  ps=10.68u  pd=10.68u          ; about 0.25 pF each
XCRO  vco  vss  vss  vss  sg13_lv_nmos  w=5u  l=5u  ng=1  as=1.7p  ad=1.7p  ps=10.68u  pd=10.68u

*---- input coupling -----------------------------------------------------------
XCIP  gp   inp  cap_cmim  w=14u  l=14u                                                                    ; 300 fF, 87 % of the swing at the gates
XCIN  gn   inn  cap_cmim  w=14u  l=14u
XRBP  vci  gp   vss  rppd   w=0.5u  l=4.7u                                                                ; 2.5 kOhm, 0.85 ns
XRBN  vci  gn   vss  rppd   w=0.5u  l=4.7u

*---- stage --------------------------------------------------------------------
* 20 x 0.2 um gives the 4 um^2 that the lane's matching needs (3.9 mV um a device, 2.8 mV
* the pair). L = 0.2 um, where Vt is lowest, gives the most gm for that area and input C.
XMI1  don  gp  tail  vss  sg13_lv_nmos  w=20u  l=0.2u  ng=4  as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u
XMI2  dop  gn  tail  vss  sg13_lv_nmos  w=20u  l=0.2u  ng=4  as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u
XRL1  vdd  dop  vss  rppd  w=4u  l=6u                                                                     ; 405 Ohm; 4 um wide for matching
XRL2  vdd  don  vss  rppd  w=4u  l=6u

*---- output coupling ----------------------------------------------------------
* At the lane end of the wire, so the capacitor works against the sampler's 30 fF alone.
XCOP  outp  dop  cap_cmim  w=13u  l=13u                                                                   ; 255 fF, 89 % of the swing
XCON  outn  don  cap_cmim  w=13u  l=13u
XRLP  vco   outp  vss  rppd   w=0.5u  l=4.7u
XRLN  vco   outn  vss  rppd   w=0.5u  l=4.7u

*---- wire estimates -----------------------------------------------------------
CWO1  dop  vss  20f   ; 100 um to the lane's samplers
CWO2  don  vss  20f
.ends clk_buf
