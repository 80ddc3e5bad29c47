*-------------------------------------------------------------------------------
* loop_model.sp   phase-domain SUMLOC loop with the logic
*-------------------------------------------------------------------------------
* model/scenario.py fills each field in braces from the fits and the scenario.

*---- scenario ------------------------------------------------------------------
Vfr     fr      0  PWL({fr_pwl})
Vth     th      0  PWL({th_pwl})
Vrgate  rgate   0  PWL({rgate_pwl})
Vvgate  vgate   0  PWL({vgate_pwl})
Vdstop  dstop   0  PWL({dstop_pwl})
Vcdiv   cdiv    0  PWL({cdiv_pwl})
Vph0    ph0     0  PWL({ph0_pwl})

Astim [rst_n stby we adr3 adr2 adr1 adr0 wdt7 wdt6 wdt5 wdt4 wdt3 wdt2 wdt1 wdt0] stim
.model stim d_source input_file="{RUN}/stim.txt"

*---- logic ---------------------------------------------------------------------
{LOGIC}

*---- logic outputs as levels ---------------------------------------------------
Adac [b4d b3d b2d b1d b0d en_refd en_vcod en_sspdd en_pumpd en_flld en_divd en_lpfd en_clkd
+     holdd preset0d preset1d rst_divd]
+    [b4 b3 b2 b1 b0 en_ref en_vco en_sspd en_pump en_fll en_div en_lpf en_clk
+     hold preset0 preset1 rst_div] dac
.model dac dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p
.model adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

*---- oscillator, dividers and reference timing ---------------------------------
Benosc  enosc   0  V = V(en_vco)*V(vgate)
Bdgate  dgate   0  V = V(en_div)*(1 - V(rst_div))*V(dstop)
Bpgate  pgate   0  V = V(en_pump)*V(en_sspd)*V(en_ref)*(1 - V(hold))
Nosc vtune b0 b1 b2 b3 b4 enosc fr th cdiv ph0 dgate rgate en_fll pgate
+    ph amp1 amp vp vn d32a d64a refa plsa clka osc
.model osc vco_phase nratio={n} vmid={vmid} vhalf={vhalf} q0={q0} q1={q1} q2={q2}
+ q3={q3} q4={q4} q5={q5} q6={q6} qb1={qb1} qb2={qb2} qbx={qbx} amp_v={amp_v} tau_a={tau_a}
+ df_start={df_start} vcm={vdd} pulse_delay={pulse_delay} pulse_width={pulse_width}

* the reference and /32 reach the digital side only while the helper compares them
Bfref reff  0  V = V(refa)*V(en_fll)
Bfdiv d32f  0  V = V(d32a)*V(en_fll)
Aref  [reff d32f d64a clka] [refd d32d d64d clk_ctrl] adc

Aone  one pullup
.model pullup d_pullup
.model inv d_inverter rise_delay=1p fall_delay=1p

*---- sub-sampling detector and sampling pump: Gm*(hn - hp) through the pulse -----
* The pump reads the detector during the pulse rather than a value held from the edge:
* the excess phase moves by the offset frequency times 0.4 ns in between, and a held
* node would cut the time step at every edge.
Bdet  vdet  0  V = {det_vs}*tanh({det_k}*sin(2*pi*(V(ph) - {det_ph0}))/{det_vs})
+                  *V(amp)/{amp_v}*V(en_sspd)*V(en_ref)
Bpump 0  in  I = V(pgate)*V(plsa)*({gm_s}*(-V(vdet)) + {i_resid})*V(room)

*---- frequency-locked helper: PFD and dead-zone pump ---------------------------
Arefp [refd en_refd] refp and2
Aup   one refp  NULL rstp up upn pfdff
Adn   one d32d  NULL rstp dn dnn pfdff
Aboth [up dn] both and2r
Aoff  en_flld enfn inv
Arst  [both enfn] rstp or2
.model pfdff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model and2  d_and  rise_delay=1p fall_delay=1p
.model and2r d_and  rise_delay={pfd_reset} fall_delay=1p
.model or2   d_or   rise_delay=1p fall_delay=1p

* The charge against skew is the table of the fit, interpolated: each window passes
* the part of the difference pulse beyond one table skew and adds that segment's change
* of slope, so a pulse of width w delivers the table's charge at w.
Apu   [up dnn] pu  and2
Apd   [dn upn] pd  and2
Audl1  pu  pu1  dlu1
Auw1   [pu pu1] wu1  and2
.model dlu1 d_buffer rise_delay={su1} fall_delay={su1}
Audl2  pu  pu2  dlu2
Auw2   [pu pu2] wu2  and2
.model dlu2 d_buffer rise_delay={su2} fall_delay={su2}
Audl3  pu  pu3  dlu3
Auw3   [pu pu3] wu3  and2
.model dlu3 d_buffer rise_delay={su3} fall_delay={su3}
Audl4  pu  pu4  dlu4
Auw4   [pu pu4] wu4  and2
.model dlu4 d_buffer rise_delay={su4} fall_delay={su4}
Audl5  pu  pu5  dlu5
Auw5   [pu pu5] wu5  and2
.model dlu5 d_buffer rise_delay={su5} fall_delay={su5}
Audl6  pu  pu6  dlu6
Auw6   [pu pu6] wu6  and2
.model dlu6 d_buffer rise_delay={su6} fall_delay={su6}
Audl7  pu  pu7  dlu7
Auw7   [pu pu7] wu7  and2
.model dlu7 d_buffer rise_delay={su7} fall_delay={su7}
Audl8  pu  pu8  dlu8
Auw8   [pu pu8] wu8  and2
.model dlu8 d_buffer rise_delay={su8} fall_delay={su8}
Addl1  pd  pd1  dld1
Adw1   [pd pd1] wd1  and2
.model dld1 d_buffer rise_delay={sd1} fall_delay={sd1}
Addl2  pd  pd2  dld2
Adw2   [pd pd2] wd2  and2
.model dld2 d_buffer rise_delay={sd2} fall_delay={sd2}
Addl3  pd  pd3  dld3
Adw3   [pd pd3] wd3  and2
.model dld3 d_buffer rise_delay={sd3} fall_delay={sd3}
Addl4  pd  pd4  dld4
Adw4   [pd pd4] wd4  and2
.model dld4 d_buffer rise_delay={sd4} fall_delay={sd4}
Addl5  pd  pd5  dld5
Adw5   [pd pd5] wd5  and2
.model dld5 d_buffer rise_delay={sd5} fall_delay={sd5}
Addl6  pd  pd6  dld6
Adw6   [pd pd6] wd6  and2
.model dld6 d_buffer rise_delay={sd6} fall_delay={sd6}
Addl7  pd  pd7  dld7
Adw7   [pd pd7] wd7  and2
.model dld7 d_buffer rise_delay={sd7} fall_delay={sd7}
Addl8  pd  pd8  dld8
Adw8   [pd pd8] wd8  and2
.model dld8 d_buffer rise_delay={sd8} fall_delay={sd8}
Awin2 [wu1 wu2 wu3 wu4 wu5 wu6 wu7 wu8 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8]
+     [wu1a wu2a wu3a wu4a wu5a wu6a wu7a wu8a wd1a wd2a wd3a wd4a wd5a wd6a wd7a wd8a] dacf
.model dacf dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p
Bfll  0  in  I = V(en_fll)*(({mu1}*V(wu1a) + {mu2}*V(wu2a) + {mu3}*V(wu3a) + {mu4}*V(wu4a) + {mu5}*V(wu5a) + {mu6}*V(wu6a) + {mu7}*V(wu7a) + {mu8}*V(wu8a))*(1 + {cu1}*(V(in) - 0.6) + {cu2}*(V(in) - 0.6)^2)*V(room_up)
+                        - ({md1}*V(wd1a) + {md2}*V(wd2a) + {md3}*V(wd3a) + {md4}*V(wd4a) + {md5}*V(wd5a) + {md6}*V(wd6a) + {md7}*V(wd7a) + {md8}*V(wd8a))*(1 + {cd1}*(V(in) - 0.6) + {cd2}*(V(in) - 0.6)^2)*V(room_dn))

*---- pump headroom: the output devices leave saturation within 0.1 V of a rail ---
Broomup room_up  0  V = max(min(({vdd} - 0.1 - V(in))/0.05, 1), 0)
Broomdn room_dn  0  V = max(min((V(in) - 0.1)/0.05, 1), 0)
Broom   room     0  V = (V(vdet) < 0 ? V(room_up) : V(room_dn))

*---- loop filter: R, C1, C2, T-switch hold with follower, presets --------------
C2    in    0  {c2}
Rz    in    nr {r}
Sa    nr    c1 0 hold open
C1    c1    0  {c1}
.model open sw vt=-0.5 vh=0.1 ron=1 roff=1e15

* In hold the follower copies c1 with its offset inside its output range, drives in
* through its output resistance, and its tails limit the current either way.
Bfol  fol   0  V = max(min(V(c1) + {hold_offset}, {fol_high}), {fol_low})
Bhold 0     in I = V(hold)*max(min((V(fol) - V(in))/{r_fol}, {fol_source}), -{fol_sink})
Bdroop 0  c1  I = V(hold)*{c1}*{droop_rate}
Btap  0  c1  I = (1 - V(hold))*((V(preset0)*(1 - V(preset1))*({tap01} - V(c1))/{rtap01})
+                + (V(preset1)*(1 - V(preset0))*({tap10} - V(c1))/{rtap10})
+                + (V(preset1)*V(preset0)*({tap11} - V(c1))/{rtap11}))
Vtune vtune in 0

*---- time since the logic asserted lock, in microseconds, for an early stop ------
Blk   0  lktime  I = V(lockx)*1e-6
Clk   lktime  0  1p
Rlk   lktime  0  1e12
Adacl [lockd] [lockx] dac

*---- window comparators ---------------------------------------------------------
Bwlo  wloa  0  V = V(en_lpf)*(1 - V(hold))*(V(vtune) < {th_lo} ? 1 : 0)
Bwhi  whia  0  V = V(en_lpf)*(1 - V(hold))*(V(vtune) > {th_hi} ? 1 : 0)
Awin  [wloa whia] [win_lo win_hi] adc

.ic v(in)={vtune0} v(c1)={vtune0} v(nr)={vtune0} v(ph)={ph_ic} v(amp1)={amp_ic} v(amp)={amp_ic}

.control
set num_threads=1
pre_osdi {OSDI}
option method=trap
{STOP}
tran {tstep} {tstop} 0 {tmax}
set wr_singlescale
set wr_vecnames
eprvcd clk_ctrl {VCD_NODES} > {RUN}/logic.vcd
wrdata {RUN}/wave.txt v(vtune) v(ph) v(amp) v(c1)
quit
.endc
.end
