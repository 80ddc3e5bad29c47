* sumloc: the whole SUMLOC IP, 8 GHz sub-sampling PLL with four-lane I/Q clock outputs.
* Level above the leaf blocks: included by decks after the leaf cells, never listed as a cell.
* Needs ip/vco.sp and ip/div64.sp (levels above too) and the kit's standard cells.
*
* Control inputs are 1.2 V CMOS levels from the logic (rtl/, next):
*   b0..b4     band code of both VCO cores (b0 = LSB)
*   en_ref     reference buffer's sampler and PFD outputs (its /4 for the logic always runs)
*   en_vco en_sspd en_pump en_fll en_div en_lpf en_clk   block enables, each also switching
*              its bias leg off at the source (standby)
*   hold       loop filter hold (standby: C1 isolated by the T-switch, follower holds vtune)
*   preset0/1  vtune preset tap: 00 none, 01 0.25 V, 10 0.6 V, 11 0.95 V
*   rst_div    divider reset
* Outputs: clk_ctrl (f_ref/4 for the logic), d64 (/64 tap for the logic's counter),
*   win_lo / win_hi (vtune window comparators), vtune (analog monitor of the control voltage),
*   and the eight lane clocks l<lane><i|q>_<p|n> (CML, 4 GHz).
.subckt sumloc ref_in b0 b1 b2 b3 b4 en_ref en_vco en_sspd en_pump en_fll en_div en_lpf en_clk
+ hold preset0 preset1 rst_div clk_ctrl d64 win_lo win_hi vtune
+ l0i_p l0i_n l0q_p l0q_n l1i_p l1i_n l1q_p l1q_n
+ l2i_p l2i_n l2q_p l2q_n l3i_p l3i_n l3q_p l3q_n vdd vss

* bias: one self-biased reference, a switched 10 uA leg to every block
Xbias en_vco en_sspd en_pump en_fll en_div en_lpf en_clk
+ ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad ib_prei ib_preq
+ ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vdd vss bias

* oscillator: two class-C cores, core A (pa, na) feeds the detector and the /32 divider,
* core B (pb, nb) the quadrature divider
Xvco pa na pb nb vtune b0 b1 b2 b3 b4 en_vco ib_vcoa ib_vcob vdd vss vco

* reference path
Xref ref_in ref_s ref_pfd clk_ctrl en_ref vdd vss refbuf
Cw_refs ref_s vss 10f  ; wire est. 80 um, refbuf to the sampler
Cw_refp ref_pfd vss 10f  ; wire est. 80 um, refbuf to the PFD

* sub-sampling loop: detector on core A, pulsed Gm pump into the filter node lf
Xsspd pa na ref_s hp hn pulse en_sspd ib_sspd vdd vss sspd
Xpump hp hn pulse en_pump lf ib_pump vdd vss sspd_pump
Xlpf lf vtune hold preset0 preset1 win_lo win_hi en_lpf ib_lpf vdd vss lpf
Cw_vt vtune vss 20f  ; wire est. 200 um, filter to both cores' varactors

* frequency-locked helper: /32 (and /64 tap) from core A, PFD, dead-zone pump into lf
Xdiv pa na d32 d64 en_div ib_div rst_div vdd vss div64
Xpfd ref_pfd d32 up dn en_fll vdd vss pfd
Xdz up dn lf en_fll ib_fll vdd vss dz_pump
Cw_d32 d32 vss 8f  ; wire est. 60 um, divider to the PFD

* quadrature clocks from core B: /2 I/Q, one pre-buffer a phase, eight lane buffers
Xquad pb nb qi_p qi_n qq_p qq_n en_clk ib_quad vdd vss quad_div
Xprei qi_p qi_n bi_p bi_n en_clk ib_prei vdd vss pre_buf
Xpreq qq_p qq_n bq_p bq_n en_clk ib_preq vdd vss pre_buf
Xc0i bi_p bi_n l0i_p l0i_n en_clk ib_c0i vdd vss clk_buf
Xc0q bq_p bq_n l0q_p l0q_n en_clk ib_c0q vdd vss clk_buf
Xc1i bi_p bi_n l1i_p l1i_n en_clk ib_c1i vdd vss clk_buf
Xc1q bq_p bq_n l1q_p l1q_n en_clk ib_c1q vdd vss clk_buf
Xc2i bi_p bi_n l2i_p l2i_n en_clk ib_c2i vdd vss clk_buf
Xc2q bq_p bq_n l2q_p l2q_n en_clk ib_c2q vdd vss clk_buf
Xc3i bi_p bi_n l3i_p l3i_n en_clk ib_c3i vdd vss clk_buf
Xc3q bq_p bq_n l3q_p l3q_n en_clk ib_c3q vdd vss clk_buf
.ends sumloc
