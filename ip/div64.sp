* div64: the frequency-locked helper's divider, a level above its leaf cells.
* Needs ip/div_cml.sp and ip/div_tspc.sp included before it.
*
* ip, in  core A's tank nodes (to div_cml's AC-coupled clock gates)
* d32     f_vco/32, to the PFD's div input
* d64     f_vco/64, the tap the logic counts
* en      div_cml on (1.2 V CMOS, high = on)
* ib      10 uA bias leg (div_cml's mirror reference)
* rst     1 = every TSPC stage held with q = 0; the logic keeps it high whenever en is
*         low, since the TSPC nodes are dynamic while their clock rests
*
* div_cml (/2) then five div_tspc (/2 each): /32 after the fourth, /64 after the fifth.
* After rst falls, the first rising edge of cmos_out raises every stage's q in turn:
* d32 about 0.5 ns and d64 about 0.75 ns after it at tt, then they count.

.subckt div64 ip in d32 d64 en ib rst vdd vss
XC ip in op on c0 en ib vdd vss div_cml
XT1 c0 c1 c1b rst vdd vss div_tspc
XT2 c1 c2 c2b rst vdd vss div_tspc
XT3 c2 c3 c3b rst vdd vss div_tspc
XT4 c3 d32 c4b rst vdd vss div_tspc
XT5 d32 d64 c5b rst vdd vss div_tspc
.ends div64
