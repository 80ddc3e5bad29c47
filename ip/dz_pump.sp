*-------------------------------------------------------------------------------
* dz_pump.sp   dead-zone charge pump of the frequency-locked helper
*-------------------------------------------------------------------------------
* Each side passes only the part of its difference pulse (up and not dn, or dn and not up)
* that outlasts a current-ramp delay. The switches sit on the drain side of the current
* sources, so the sources' bias nodes are never kicked.
* The sides are balanced over corners rather than copied. d32 reaches the PFD with a
* slower edge than the reference, which makes dn 12 ps (ff) to 26 ps (ss) late. The UP
* side delays dn by one inverter into a heavy load, the DN side delays up by three
* inverters with a load on the first, delays that scale differently over corners, and
* the ramps set the level. The sizes come from the pfd_tb edges at nine points.
* The ramps are mirrors of ib, the flat reference's leg, so every edge scales with 1/ib.

.subckt dz_pump up dn out en ib vdd vss

*---- bias and enable ----------------------------------------------------------
XMB    ib   ib   vss  vss  sg13_lv_nmos  w=0.3u  l=0.26u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u   ; 10 uA reference at the sink's density, about 33 uA/um
XMEN   enb  en   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u   ; en inverter
XMEP   enb  en   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u
XMOFF  ib   enb  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u   ; standby: reference shorted, sink and ramps stop
XCIB   ib   vss  cap_cmim  w=8u   l=8u                                                                     ; 96 fF holds the sink's gate when the DN switch kicks its drain
XNP    vbp  ib   vss  vss  sg13_lv_nmos  w=0.3u  l=0.26u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u   ; 10 uA into the PMOS diode, held by XCBP
XPD    vbp  vbp  vdd  vdd  sg13_lv_pmos  w=0.35u l=0.26u  ng=1  as=0.119p  ad=0.119p  ps=1.38u  pd=1.38u   ; the source's density, 2.5 mA at tt before the switch
XPOFF  vbp  en   vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u   ; standby: vbp to vdd
XCBP   vdd  vbp  cap_cmim  w=12u  l=12u                                                                    ; 216 fF holds the source's gate against its drain swing

*---- UP side ------------------------------------------------------------------
* dn inverted into a heavy load
XIBNu  dnb_u  dn     vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XIBPu  dnb_u  dn     vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1  as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u
XLUN   vss    dnb_u  vss  vss  sg13_lv_nmos  w=4.25u l=0.13u  ng=1  as=1.45p   ad=1.45p   ps=9.18u   pd=9.18u    ; gate load: sets the UP widening
XLUP   vdd    dnb_u  vdd  vdd  sg13_lv_pmos  w=6.8u  l=0.13u  ng=2  as=2.31p   ad=1.29p   ps=14.96u  pd=7.56u
XLNN   vss    dn     vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    ; gate load on dn, part of the balance
XLNP   vdd    dn     vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
* NAND3(up, en, dnb)
XA1u   n3u    up     a1u  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XA2u   a1u    en     a2u  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XA3u   a2u    dnb_u  vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XA4u   n3u    up     vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XA5u   n3u    en     vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XA6u   n3u    dnb_u  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* pu = up and en and not dn
XB1u   pu     n3u    vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XB2u   pu     n3u    vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1  as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u
* ramp delay
XPCu   xu     pu     vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XNSu   xu     pu     su   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XNIu   su     ib     vss  vss  sg13_lv_nmos  w=3.9u  l=0.26u  ng=1  as=1.326p  ad=1.326p  ps=8.48u   pd=8.48u    ; about 125 uA, its width sets the level of the UP edge
XI1Nu  ru     xu     vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u    ; trip point
XI1Pu  ru     xu     vdd  vdd  sg13_lv_pmos  w=1.3u  l=0.13u  ng=1  as=0.442p  ad=0.442p  ps=3.28u   pd=3.28u
* pulse less the dead zone
XG1u   g0u    pu     g1u  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XG2u   g1u    ru     vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XG3u   g0u    pu     vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XG4u   g0u    ru     vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
* switch drivers
XI2Nu  g2u    g0u    vss  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u    ; into the 60 um switch gate, about 90 fF
XI2Pu  g2u    g0u    vdd  vdd  sg13_lv_pmos  w=5u    l=0.13u  ng=1  as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u
XI3Nu  gub    g2u    vss  vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2  as=3.4p    ad=1.9p    ps=21.36u  pd=10.76u
XI3Pu  gub    g2u    vdd  vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=4  as=4.24p   ad=3.04p   ps=26.12u  pd=17.52u

*---- DN side ------------------------------------------------------------------
* As the UP side, with one more inverter because the NMOS switch wants the AND.
* up inverted through three stages, a load on the first
XE1Nd  e1d    up     vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XE1Pd  e1d    up     vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XLDN   vss    e1d    vss  vss  sg13_lv_nmos  w=0.825u l=0.13u ng=1  as=0.281p  ad=0.281p  ps=2.33u   pd=2.33u    ; gate load: sets the DN widening
XLDP   vdd    e1d    vdd  vdd  sg13_lv_pmos  w=1.32u l=0.13u  ng=1  as=0.449p  ad=0.449p  ps=3.32u   pd=3.32u
XE2Nd  e2d    e1d    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XE2Pd  e2d    e1d    vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XIBNd  upb_d  e2d    vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XIBPd  upb_d  e2d    vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1  as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u
* NAND3(dn, en, upb)
XA1d   n3d    dn     a1d  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XA2d   a1d    en     a2d  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XA3d   a2d    upb_d  vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XA4d   n3d    dn     vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XA5d   n3d    en     vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XA6d   n3d    upb_d  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* pd = dn and en and not up
XB1d   pd     n3d    vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XB2d   pd     n3d    vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1  as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u
* ramp delay
XPCd   xd     pd     vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XNSd   xd     pd     sd   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XNId   sd     ib     vss  vss  sg13_lv_nmos  w=3.8u  l=0.26u  ng=1  as=1.292p  ad=1.292p  ps=8.28u   pd=8.28u    ; about 125 uA, its width sets the level of the DN edge
XI1Nd  rd     xd     vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XI1Pd  rd     xd     vdd  vdd  sg13_lv_pmos  w=1.3u  l=0.13u  ng=1  as=0.442p  ad=0.442p  ps=3.28u   pd=3.28u
* pulse less the dead zone
XG1d   g0d    pd     g1d  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XG2d   g1d    rd     vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XG3d   g0d    pd     vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XG4d   g0d    rd     vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
* switch drivers
XI4Nd  g4d    g0d    vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u   ; into the 16 um switch gate
XI4Pd  g4d    g0d    vdd  vdd  sg13_lv_pmos  w=2.5u  l=0.13u  ng=1  as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
XI5Nd  g5d    g4d    vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XI5Pd  g5d    g4d    vdd  vdd  sg13_lv_pmos  w=3.2u  l=0.13u  ng=1  as=1.088p  ad=1.088p  ps=7.08u   pd=7.08u
XI3Nd  gd     g5d    vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
XI3Pd  gd     g5d    vdd  vdd  sg13_lv_pmos  w=6.5u  l=0.13u  ng=2  as=2.21p   ad=1.235p  ps=14.36u  pd=7.26u

*---- pump ---------------------------------------------------------------------
* Fingers are 5 um at most because the kit's MOS model is only linear in width to about 10 um a finger.
XPS   pcs  vbp  vdd  vdd  sg13_lv_pmos  w=100u  l=0.26u  ng=20  as=20.5p   ad=19p     ps=118.2u  pd=107.6u   ; UP source, >= 1 mA with 0.19 V headroom (out 0.95 V, 1.14 V)
XPW   out  gub  pcs  vdd  sg13_lv_pmos  w=60u   l=0.13u  ng=15  as=12p     ad=12p     ps=70u     pd=70u      ; UP drain switch
XNS   ncs  ib   vss  vss  sg13_lv_nmos  w=42u   l=0.26u  ng=12  as=9.03p   ad=7.98p   ps=54.16u  pd=46.56u   ; DN sink at the reference's density
XNW   out  gd   ncs  vss  sg13_lv_nmos  w=16u   l=0.13u  ng=4   as=4.24p   ad=3.04p   ps=26.12u  pd=17.52u   ; DN drain switch
* In standby pcs is pulled to vss, so the off UP switch has no source at vdd to leak from
* into out. ncs gets no pull-up because one made the DN side leak more.
XLPD  pcs  enb  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
CWO   out  vss  10f                                                                                          ; wire est. to the filter node
.ends dz_pump
