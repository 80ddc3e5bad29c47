*-------------------------------------------------------------------------------
* fit_fll.sp   PFD and dead-zone pump, one skew a cycle
*-------------------------------------------------------------------------------
* model/fits.py puts the corner's header, the leaf cells and the kit's cells after the
* title and fills each field in braces.

Vdd    vdd  0  {vdd}
Vddz   vddz 0  {vdd}
Vdrv   vdrv 0  {vdd}
Ven    en   0  PWL(0 0 0.3n 0 0.35n {vdd})
Venz   enz  0  {vdd}
Iib    vddz ib {iflat}

*---- reference edges through a kit buffer, divider edges through a kit inverter ----
Vrs    rs   0  PWL({ref_pwl})
Vds    ds   0  PWL({div_pwl})
XBR ref rs vdrv 0 sg13g2_buf_1
XBD div ds vdrv 0 sg13g2_inv_1
Cwd    div  0  10f

XF ref div up dn en vdd 0 pfd
XZ up dn out enz ib vddz 0 dz_pump

*---- the filter's node, held at 0.6 V, at 0.25 V and at 0.95 V in the last cycles ---
Vout   out  0  PWL({out_pwl})

.control
set num_threads=1
option method=trap
tran {tstep} {tstop} 0 {tmax}
set wr_singlescale
set wr_vecnames
wrdata {RUN}/fll.txt v(ref) v(div) i(vout) v(out)
.endc
.end
