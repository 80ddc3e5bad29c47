*-------------------------------------------------------------------------------
* div64.sp   divide-by-32 with a /64 tap
*-------------------------------------------------------------------------------
* Level above div_cml and div_tspc, which must be included first.
* The TSPC nodes are dynamic while their clock rests, so rst must stay high whenever en is low.

.subckt div64 ip in d32 d64 en ib rst vdd vss
XC   ip  in  op  on  c0  en  ib  vdd  vss  div_cml
XT1  c0   c1   c1b  rst  vdd  vss  div_tspc
XT2  c1   c2   c2b  rst  vdd  vss  div_tspc
XT3  c2   c3   c3b  rst  vdd  vss  div_tspc
XT4  c3   d32  c4b  rst  vdd  vss  div_tspc
XT5  d32  d64  c5b  rst  vdd  vss  div_tspc
.ends div64
