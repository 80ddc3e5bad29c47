*-------------------------------------------------------------------------------
* pfd.sp   tri-state PFD of kit flip-flops
*-------------------------------------------------------------------------------
* The reset is delayed until the later output has fully risen, so a small skew gives two
* full pulses that end together and never a runt on one side.

.subckt pfd ref div up dn en vdd vss
XFU  up  ref  vdd  rstb  vdd  vss  sg13g2_dfrbpq_2   ; D high; _2 for sharper edges into dz_pump
XFD  dn  div  vdd  rstb  vdd  vss  sg13g2_dfrbpq_2
XNR  nr    up   dn  vdd  vss  sg13g2_nand2_1         ; both high
XDL  nrd  nr  vdd  vss  sg13g2_dlygate4sd1_1         ; the kit's shortest delay cell
XAN  rstb  nrd  en  vdd  vss  sg13g2_and2_1          ; reset also while en is low
CWR  rstb  vss  3f                                   ; wire est. of the reset net
.ends pfd
