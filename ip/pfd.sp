* pfd: tri-state phase-frequency detector of the frequency-locked helper, kit cells.
*
* ref  reference edge (250 MHz, from the reference buffer)
* div  divided VCO edge (div64's d32); its pin is one kit flip-flop's CLK, the load the
*      divider bench puts on d32
* up   high from a ref edge until both have arrived; dn likewise from a div edge
* en   1.2 V CMOS, high = on. Low holds both flip-flops in reset: up = dn = 0.
*
* Two sg13g2_dfrbpq_2 with D tied high; an AND of up and dn (NAND, then the AND with en)
* resets both through a kit delay cell. The delay makes the reset last until the later
* output has fully risen, so a small skew gives two full-height pulses that start the
* skew apart and end together, never a runt on one side; dz_pump works on their
* difference, so the shared pulse length itself does not enter the dead zone.
* The _2 flip-flops drive dz_pump's inputs and their own reset gate with sharper edges
* than the _1 (same 32 devices). Power about 60 uW at 250 MHz, tt (benches/pfd_tb.sp).

.subckt pfd ref div up dn en vdd vss
* D tied high: each output rises on its clock edge and waits for the common reset
XFU up ref vdd rstb vdd vss sg13g2_dfrbpq_2
XFD dn div vdd rstb vdd vss sg13g2_dfrbpq_2
* both high -> nr low
XNR nr up dn vdd vss sg13g2_nand2_1
* reset delay: the kit's shortest hold-fix delay cell
XDL nrd nr vdd vss sg13g2_dlygate4sd1_1
* rstb low (reset) when both have been high for the delay, or while en is low
XAN rstb nrd en vdd vss sg13g2_and2_1
* estimated wire of the reset net to the two flip-flops
CWR rstb vss 3f
.ends pfd
