*-------------------------------------------------------------------------------
* sumloc.sp   whole SUMLOC IP, a level above the leaf cells
*-------------------------------------------------------------------------------
* Included by decks after the leaf cells, ip/vco.sp, ip/div64.sp and the kit's standard
* cells, never listed as a cell. Controls are 1.2 V CMOS from the logic.
.subckt sumloc ref_in b0 b1 b2 b3 b4 en_ref en_vco en_sspd en_pump en_fll en_div en_lpf en_clk
+ hold preset0 preset1 rst_div clk_ctrl d64 win_lo win_hi vtune
+ l0i_p l0i_n l0q_p l0q_n l1i_p l1i_n l1q_p l1q_n
+ l2i_p l2i_n l2q_p l2q_n l3i_p l3i_n l3q_p l3q_n vdd vss

*---- bias ----------------------------------------------------------------------
Xbias en_vco en_sspd en_pump en_fll en_div en_lpf en_clk
+ ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad ib_prei ib_preq
+ ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vdd vss bias

*---- oscillator ----------------------------------------------------------------
* core A (pa, na) feeds the detector and the /32 divider, core B (pb, nb) the quadrature
Xvco pa na pb nb vtune b0 b1 b2 b3 b4 en_vco ib_vcoa ib_vcob vdd vss vco

*---- reference path ------------------------------------------------------------
Xref ref_in ref_s ref_pfd clk_ctrl en_ref vdd vss refbuf
Cw_refs ref_s vss 10f  ; wire est. 80 um, refbuf to the sampler
Cw_refp ref_pfd vss 10f  ; wire est. 80 um, refbuf to the PFD

*---- sub-sampling loop ---------------------------------------------------------
Xsspd pa na ref_s hp hn pulse en_sspd ib_sspd vdd vss sspd
Xpump hp hn pulse en_pump hold pump ib_pump vdd vss sspd_pump
* The lock bench reads the pump's charge each reference cycle through this 0 V source.
* It is a wire, with no drop or delay.
Vpump pump lf 0
Xlpf lf vtune hold preset0 preset1 win_lo win_hi en_lpf ib_lpf vdd vss lpf
Cw_vt vtune vss 20f  ; wire est. 200 um, filter to both cores' varactors

*---- frequency-locked helper ---------------------------------------------------
Xdiv pa na d32 d64 en_div ib_div rst_div vdd vss div64
Xpfd ref_pfd d32 up dn en_fll vdd vss pfd
Xdz up dn lf en_fll ib_fll vdd vss dz_pump
Cw_d32 d32 vss 8f  ; wire est. 60 um, divider to the PFD

*---- quadrature clocks ---------------------------------------------------------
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
