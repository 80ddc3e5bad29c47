* div_cml: static CML divide-by-2 clocked from core A's tank, with a CML-to-CMOS output.
*
* ip, in   tank nodes of core A: DC level vdd, about +-0.35..0.4 V a side, 7.4-9.5 GHz.
*          AC-coupled (24 fF MIM a side) onto the clock gates, which sit at the
*          mirror reference's gate voltage; both sides see the same devices.
* op, on   slave-latch outputs (CML, about 0.5-1.1 V a side at tt), toggling at f_in/2.
* cmos_out rail-to-rail f_in/2 for the first div_tspc stage.
* en       1.2 V CMOS, high = on. Low: the reference diode is shorted, so the clock
*          pairs and the converter tail carry no current, the converter's self-biased
*          inverter loses its footer, and cmos_out is held high. Leakage only.
* ib       10 uA leg from the bias block into the NMOS diode XMB (mirror reference).
*
* Latches are tail-less: the clock transistors' sources sit on vss and their gates swing
* about the reference voltage, so the stack is two devices plus the load and keeps
* headroom at 1.14 V. The converter is a differential pair (tail mirrored from ib) whose
* 0.75 V swing is AC-coupled into a self-biased inverter, then two inverters sharpen it.
* Hand-written; sizes were set with benches/div_tb.sp at tt, ss and ff. Counts correctly
* from 7.4 GHz up to 12.5 GHz at tt, 9.5 GHz at ss, at least 13 GHz at ff and 9.2 GHz at the
* slow crossing (ss MOS, fast passives, 125 C, 1.14 V); schematic, docs/blocks/div.md.

.subckt div_cml ip in op on cmos_out en ib vdd vss

* ---- bias and enable ----
* mirror reference: 0.3 um keeps out of the narrowest-width spread; its gate voltage
* (about 0.67 V at tt) is the DC level of the clock gates and the converter tail's gate
XMB ib ib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* en inverter, small: drives one gate
XMEN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* shorts the reference in standby: every mirrored current and the clock bias go to 0
XMOFF ib enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 54 fF holds the reference node against the clock feed-through of XRBP/XRBN
XCIB ib vss cap_cmim w=6u l=6u

* ---- clock input: AC coupling and bias ----
* 24 fF in series with the two clock gates of each side: about half the tank swing
* reaches them (+-0.2 V for +-0.37 V at tt) and the tank sees about 12 fF a side
XCP ip ckp cap_cmim w=4u l=4u
XCN in ckn cap_cmim w=4u l=4u
* about 10 kOhm to the reference: corner near 0.4 GHz, far below 7.4 GHz
XRBP ckp ib vss rppd w=0.5u l=20u
XRBN ckn ib vss rppd w=0.5u l=20u
* estimated wire from the coupling caps to the four clock gates (about 20 um a side)
CWCP ckp vss 3f
CWCN ckn vss 3f

* ---- master latch (tracks when ckp is high) ----
* clock switches, 5 um in two fingers: they work as switches (their drains sit near
* vss), so their width, not a tail, sets the latch current on the crest of the clock
XM1 sm1 ckp vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XM6 sm2 ckn vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* tracking pair, input from the slave (one inversion round the loop comes from the slave)
XM2 mp on sm1 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM3 mn op sm1 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* latch pair: 3 um gives a loop gain above 1 at 9.5 GHz at ss with these loads
XM4 mp mn sm2 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM5 mn mp sm2 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* loads about 1.9 kOhm: 0.6 V a side at tt (0.45 V at 9 GHz, ss); RC about 25 ps
XRMP vdd mp vss rppd w=0.5u l=3.5u
XRMN vdd mn vss rppd w=0.5u l=3.5u

* ---- slave latch (tracks when ckn is high): the master's sizes, for the same reasons ----
XM7 ss1 ckn vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XM12 ss2 ckp vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XM8 op mp ss1 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM9 on mn ss1 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM10 op on ss2 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XM11 on op ss2 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XRSP vdd op vss rppd w=0.5u l=3.5u
XRSN vdd on vss rppd w=0.5u l=3.5u
* estimated wire from the slave to the master's tracking pair and the converter
CWOP op vss 2f
CWON on vss 2f

* ---- CML to CMOS ----
* differential pair, tail mirrored from ib (about 0.25 mA at tt): both slave outputs see
* the same gate, and ya swings about 0.3-1.0 V. 10 um and the 3.7 kOhm loads were set by
* the slow crossing (ss MOS, fast passives, 125 C, 1.14 V): 8 um and 3.2 kOhm counted to
* 8.8 GHz there, these to 9.2 GHz
XMTA ta ib vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XNA ya on ta vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNAD yad op ta vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* about 3.7 kOhm: 0.75 V swing at the tail current; RC about 35 ps
XRA vdd ya vss rppd w=0.5u l=7u
XRAD vdd yad vss rppd w=0.5u l=7u
* the unused side gets about the 10 fF that the coupling below presents to ya
XCYD yad vss cap_cmim w=2.6u l=2.6u
* 54 fF coupling and a 20 kOhm self-bias resistor: the inverter sits at its own switching
* point whatever the corner; high-pass corner well below 3.7 GHz
XCA ya xb cap_cmim w=6u l=6u
XRF xb yb vss rppd w=0.5u l=40u
* footer of the self-biased inverter, off in standby (its crowbar current is the only
* static current of the converter's CMOS part); a footer, not a header: a 3 um PMOS header
* cost the 0.1 V of swing that made the first TSPC drop edges at 9.5 GHz, tt
XMH sb en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* self-biased inverter: 1.6/2.6 um amplifies the +-0.3 V at xb to most of the rail at
* 4.5 GHz, ss
XNB yb xb sb vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XPB yb xb vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
* standby: yb (and through XRF, xb) pulled high, so XPB is off and cmos_out rests high
XMPD yb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1.5/2.5 um, then the output stage
XNB2 yc yb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPB2 yc yb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* output stage 2.6/2.6 um drives the first TSPC clock (about 4 um of gates, 8 fF). Its
* switching point sits low on purpose: the chain before it stretches the high phase of
* cmos_out (64 % at 9 GHz, ss, with a 2/3.2 um stage) and the TSPC needs the low phase to
* precharge; equal widths give 48 % at 8 GHz, tt and 51 % at 9 GHz, ss
XNC cmos_out yc vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
XPC cmos_out yc vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
* estimated wire to the first TSPC stage beside it
CWCO cmos_out vss 2f

.ends div_cml
