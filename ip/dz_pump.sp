* dz_pump: dead-zone charge pump of the frequency-locked helper.
*
* up, dn  the PFD's outputs (kit flip-flops, 1.2 V CMOS).
* out     the loop filter node. UP sources current into it (raises vtune), DN sinks it.
*         High-Z when idle and when en is low.
* en      1.2 V CMOS, high = armed. Low: both ramps and both switches held off, the
*         pump's bias gates pulled to their rails (vbp to vdd, ib to vss) and the UP
*         switch's inner node to vss: leakage only.
* ib      10 uA leg from the bias block into the NMOS diode XMB (mirror reference).
*
* Only the part of the UP-DN difference that is wider than the dead zone reaches out.
* For UP:  pu = up & en & !dn (dn through three inverters, ext: the difference pulse is
*          widened by their delay so that both sides' widths have the same offset),
*          xu: precharged high, ramps down at a current mirrored from ib while pu is high,
*          ru = the ramp past the inverter's switching point: pu delayed by D,
*          g0u = NAND(pu, ru): low only for the part of pu longer than D,
*          two inverters to the gate of the 60 um PMOS switch.
* DN mirrors it (pd = dn & en & !up, three inverters to the 16 um NMOS switch).
* The dead zone is D plus the narrowest pulse the switch drivers pass, minus ext; the
* ramp currents (XNIu, XNId) set it to +-60 ps at the PFD's pins at tt
* (benches/pfd_tb.sp). Outside it the charge per cycle grows at the pump current.
* Switches are on the output side of the current sources (drain switching): the
* sources' own gate-source voltage never moves, so their bias nodes are not kicked.
* Hand-written; sizes set with benches/pfd_tb.sp at tt, ss and ff.

.subckt dz_pump up dn out en ib vdd vss

* ---- bias and enable ----
* mirror reference, 10 uA: 0.3/0.26 um keeps it out of the narrowest-width spread and at the
* pump sink's current density (about 33 uA/um)
XMB ib ib vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* en inverter: drives two gates
XMEN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* standby: the reference shorted, so the sink and both ramp currents stop
XMOFF ib enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 96 fF holds the sink's gate when the DN switch kicks its drain
XCIB ib vss cap_cmim w=8u l=8u
* PMOS bias: 20 uA (2x the reference) into a 0.7 um PMOS diode; the 100 um source runs
* at about the same density, close to 2.5 mA at tt before the switch's drop
XNP vbp ib vss vss sg13_lv_nmos w=0.6u l=0.26u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPD vbp vbp vdd vdd sg13_lv_pmos w=0.7u l=0.26u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
* standby: vbp to vdd, the PMOS source off
XPOFF vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 216 fF from vbp to vdd holds the source's gate against its drain's swing
XCBP vdd vbp cap_cmim w=12u l=12u

* ---- UP side ----
* ext: three inverters delay dn's arrival at the NAND3 by about 50 ps at tt; small first
* stages keep the load on dn light
XE1Nu e1u dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE1Pu e1u dn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XE2Nu e2u e1u vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE2Pu e2u e1u vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XIBNu dnb_u e2u vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBPu dnb_u e2u vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* NAND3(up, en, dnb): 1.5 um NMOS in series, 1 um PMOS
XA1u n3u up a1u vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XA2u a1u en a2u vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XA3u a2u dnb_u vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XA4u n3u up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA5u n3u en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA6u n3u dnb_u vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pu = up & en & !dn, 1/1.6 um: drives the ramp and the NAND below
XB1u pu n3u vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2u pu n3u vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* ramp: precharge 1.5 um, switch 2 um, current source 2.8/0.26 um (about 90 uA at tt);
* its width sets the UP dead zone (a wider source shortens it)
XPCu xu pu vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNSu xu pu su vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNIu su ib vss vss sg13_lv_nmos w=2.8u l=0.26u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
* switching point of the ramp
XI1Nu ru xu vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XI1Pu ru xu vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
* g0u = NAND(pu, ru): the pulse less the dead zone
XG1u g0u pu g1u vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG2u g1u ru vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG3u g0u pu vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XG4u g0u ru vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* drivers of the PMOS switch's 60 um gate (about 90 fF): 3/5 then 10/16 um
XI2Nu g2u g0u vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XI2Pu g2u g0u vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XI3Nu gub g2u vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XI3Pu gub g2u vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* ---- DN side (the same, and one more inverter: the NMOS switch wants the AND) ----
XE1Nd e1d up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE1Pd e1d up vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XE2Nd e2d e1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE2Pd e2d e1d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XIBNd upb_d e2d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBPd upb_d e2d vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XA1d n3d dn a1d vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XA2d a1d en a2d vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XA3d a2d upb_d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XA4d n3d dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA5d n3d en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA6d n3d upb_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1d pd n3d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2d pd n3d vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* ramp current source 4.2/0.26 um: wider than the UP side's, as the DN side's three
* drivers swallow less of a short pulse; the two widths centre the dead zone at the pins
XPCd xd pd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNSd xd pd sd vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNId sd ib vss vss sg13_lv_nmos w=4.2u l=0.26u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
XI1Nd rd xd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XI1Pd rd xd vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
XG1d g0d pd g1d vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG2d g1d rd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG3d g0d pd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XG4d g0d rd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* drivers of the NMOS switch's 16 um gate: 1.5/2.5, 2/3.2 then 4/6.5 um
XI4Nd g4d g0d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XI4Pd g4d g0d vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XI5Nd g5d g4d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI5Pd g5d g4d vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XI3Nd gd g5d vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XI3Pd gd g5d vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 as=2.21p ad=1.235p ps=14.36u pd=7.26u

* ---- pump ----
* UP: PMOS source 100/0.26 um in 20 fingers (5 um: the model is only linear in width up
* to about 10 um a finger), then the 60 um switch in 15 fingers; >= 1 mA down to 0.19 V
* of headroom (out 0.95 V at 1.14 V supply)
XPS pcs vbp vdd vdd sg13_lv_pmos w=100u l=0.26u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
XPW out gub pcs vdd sg13_lv_pmos w=60u l=0.13u ng=15 as=12p ad=12p ps=70u pd=70u
* DN: NMOS sink 42/0.26 um in 12 fingers at the reference's density, 16 um switch
XNS ncs ib vss vss sg13_lv_nmos w=42u l=0.26u ng=12 as=9.03p ad=7.98p ps=54.16u pd=46.56u
XNW out gd ncs vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* standby: pcs pulled to vss, so the UP switch's channel sees its gate 0.2-0.9 V above
* both ends instead of a leaky source at vdd (11.8 nA into out at 0.25 V, ss, 125 C,
* without it; 3.3 nA with it). The DN side has no pull-up: ncs at vdd would let the DN
* switch leak into out at 0.25 V (5.1 nA with both).
XLPD pcs enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* estimated wire from the pump to the filter's node
CWO out vss 10f

.ends dz_pump
