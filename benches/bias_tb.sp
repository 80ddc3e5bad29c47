SUMLOC bias_tb
*-------------------------------------------------------------------------------
* bias_tb.sp   bias legs over temperature, standby power and start-up
*-------------------------------------------------------------------------------
.include {ROOT}/ip/bias.sp

* --set replaces only a literal {tramp}, so expressions take it through trx.
.param tramp=10u
.param trx={tramp}
.csparam vddc={vdd}
.csparam tstop={trx+30u}
.csparam tmeas={trx+29u}
.csparam trampc={trx}

*---- stimulus -----------------------------------------------------------------
Vkr  kr   0  dc  0      pwl(0 0 {tramp} 1)       ; known-answer ramp
Vdd  vdd  0  dc  {vdd}  pwl(0 0 {tramp} {vdd})
Ven  en   0  dc  0      pwl(0 0 {tramp} {vdd})

*---- bias block ---------------------------------------------------------------
XB  en  en  en  en  en  en  en
+ ib_vcoa ib_vcob ib_sspd ib_pump ib_fll ib_div ib_lpf ib_quad ib_prei ib_preq
+ ib_c0i ib_c0q ib_c1i ib_c1q ib_c2i ib_c2q ib_c3i ib_c3q vdd 0 bias

*---- legs ---------------------------------------------------------------------
* Each leg ends in a stand-in diode through a 0 V ammeter and 50 fF of route. The diode
* sizes put the pins at both ends and the middle of 0.3-0.8 V: 8u/1u (about 0.29 V),
* 0.6u/2u (0.6-0.8 V) and 2u/1u (about 0.4 V).
VA01   ib_vcoa  d01  0
XD01   d01  d01  0  0  sg13_lv_nmos  w=8u    l=1u  ng=1  as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u
XCW01  ib_vcoa  0  cparasitic  c=50f
VA02   ib_vcob  d02  0
XD02   d02  d02  0  0  sg13_lv_nmos  w=0.6u  l=2u  ng=1  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XCW02  ib_vcob  0  cparasitic  c=50f
VA03   ib_sspd  d03  0
XD03   d03  d03  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW03  ib_sspd  0  cparasitic  c=50f
VA04   ib_pump  d04  0
XD04   d04  d04  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW04  ib_pump  0  cparasitic  c=50f
VA05   ib_fll   d05  0
XD05   d05  d05  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW05  ib_fll   0  cparasitic  c=50f
VA06   ib_div   d06  0
XD06   d06  d06  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW06  ib_div   0  cparasitic  c=50f
VA07   ib_lpf   d07  0
XD07   d07  d07  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW07  ib_lpf   0  cparasitic  c=50f
VA08   ib_quad  d08  0
XD08   d08  d08  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW08  ib_quad  0  cparasitic  c=50f
VA09   ib_prei  d09  0
XD09   d09  d09  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW09  ib_prei  0  cparasitic  c=50f
VA10   ib_preq  d10  0
XD10   d10  d10  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW10  ib_preq  0  cparasitic  c=50f
VA11   ib_c0i   d11  0
XD11   d11  d11  0  0  sg13_lv_nmos  w=8u    l=1u  ng=1  as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u
XCW11  ib_c0i   0  cparasitic  c=50f
VA12   ib_c0q   d12  0
XD12   d12  d12  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW12  ib_c0q   0  cparasitic  c=50f
VA13   ib_c1i   d13  0
XD13   d13  d13  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW13  ib_c1i   0  cparasitic  c=50f
VA14   ib_c1q   d14  0
XD14   d14  d14  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW14  ib_c1q   0  cparasitic  c=50f
VA15   ib_c2i   d15  0
XD15   d15  d15  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW15  ib_c2i   0  cparasitic  c=50f
VA16   ib_c2q   d16  0
XD16   d16  d16  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW16  ib_c2q   0  cparasitic  c=50f
VA17   ib_c3i   d17  0
XD17   d17  d17  0  0  sg13_lv_nmos  w=2u    l=1u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XCW17  ib_c3i   0  cparasitic  c=50f
VA18   ib_c3q   d18  0
XD18   d18  d18  0  0  sg13_lv_nmos  w=0.6u  l=2u  ng=1  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XCW18  ib_c3q   0  cparasitic  c=50f

.control
set num_threads=1

* start-up from a 0 V supply ramp
tran 10n $&tstop
* case 0 reads ib_lpf, case 1 the reference ramp (90 % at 0.9 tramp), case 2 ib_vcoa
foreach k 0 1 2
  if $k = 0
    set sg = "i(va07)"
  end
  if $k = 1
    set sg = "v(kr)"
  end
  if $k = 2
    set sg = "i(va01)"
  end
  meas tran sfin find $sg at=$&tmeas
  let sth = 0.9 * sfin
  meas tran sst when $sg=$&sth rise=1
  set fin_$k = "$&sfin"
  set tst_$k = "$&sst"
end

* standby, every enable low
op
let p_standby_uw = -i(vdd) * vddc * 1e6
let ioff = vector(18)
let ioff[0] = i(va01)
let ioff[1] = i(va02)
let ioff[2] = i(va03)
let ioff[3] = i(va04)
let ioff[4] = i(va05)
let ioff[5] = i(va06)
let ioff[6] = i(va07)
let ioff[7] = i(va08)
let ioff[8] = i(va09)
let ioff[9] = i(va10)
let ioff[10] = i(va11)
let ioff[11] = i(va12)
let ioff[12] = i(va13)
let ioff[13] = i(va14)
let ioff[14] = i(va15)
let ioff[15] = i(va16)
let ioff[16] = i(va17)
let ioff[17] = i(va18)
let ileg_off_na = vecmax(abs(ioff)) * 1e9
set p_standby_s = "$&p_standby_uw"
set ileg_off_s = "$&ileg_off_na"

* every enable high
alter ven dc = $&vddc
op
let vpin = vector(18)
let vpin[0] = v(ib_vcoa)
let vpin[1] = v(ib_vcob)
let vpin[2] = v(ib_sspd)
let vpin[3] = v(ib_pump)
let vpin[4] = v(ib_fll)
let vpin[5] = v(ib_div)
let vpin[6] = v(ib_lpf)
let vpin[7] = v(ib_quad)
let vpin[8] = v(ib_prei)
let vpin[9] = v(ib_preq)
let vpin[10] = v(ib_c0i)
let vpin[11] = v(ib_c0q)
let vpin[12] = v(ib_c1i)
let vpin[13] = v(ib_c1q)
let vpin[14] = v(ib_c2i)
let vpin[15] = v(ib_c2q)
let vpin[16] = v(ib_c3i)
let vpin[17] = v(ib_c3q)
let p_on_uw = -i(vdd) * vddc * 1e6
let x = i(va04)
set beta_0 = "$&x"
let x = i(va06)
set beta_1 = "$&x"
let x = i(va07)
set beta_2 = "$&x"
let x = i(va08)
set beta_3 = "$&x"
let x = i(va09)
set beta_4 = "$&x"
let x = i(va10)
set beta_5 = "$&x"
let x = i(va11)
set beta_6 = "$&x"
let x = i(va12)
set beta_7 = "$&x"
let x = i(va13)
set beta_8 = "$&x"
let x = i(va14)
set beta_9 = "$&x"
let x = i(va15)
set beta_10 = "$&x"
let x = i(va16)
set beta_11 = "$&x"
let x = i(va17)
set beta_12 = "$&x"
let x = i(va18)
set beta_13 = "$&x"
let x = i(va01)
set flat_0 = "$&x"
let x = i(va02)
set flat_1 = "$&x"
let x = i(va03)
set flat_2 = "$&x"
let x = i(va05)
set flat_3 = "$&x"
let vpin_min_v = vecmin(vpin)
let vpin_max_v = vecmax(vpin)
set vpin_min_s = "$&vpin_min_v"
set vpin_max_s = "$&vpin_max_v"
set p_on_s = "$&p_on_uw"
print vpin

* both ends of the temperature range, every enable high
option temp=-40
op
let xb = (i(va04) + i(va06) + i(va07) + i(va08) + i(va09) + i(va10) + i(va11))
let xb = xb + (i(va12) + i(va13) + i(va14) + i(va15) + i(va16) + i(va17) + i(va18))
let xb = xb / 14
let xf = (i(va01) + i(va02) + i(va03) + i(va05)) / 4
set beta_cold = "$&xb"
set flat_cold = "$&xf"
option temp=125
op
let xb = (i(va04) + i(va06) + i(va07) + i(va08) + i(va09) + i(va10) + i(va11))
let xb = xb + (i(va12) + i(va13) + i(va14) + i(va15) + i(va16) + i(va17) + i(va18))
let xb = xb / 14
let xf = (i(va01) + i(va02) + i(va03) + i(va05)) / 4
set beta_hot = "$&xb"
set flat_hot = "$&xf"

* figures
let ibeta = vector(14)
let ibeta[0] = $beta_0
let ibeta[1] = $beta_1
let ibeta[2] = $beta_2
let ibeta[3] = $beta_3
let ibeta[4] = $beta_4
let ibeta[5] = $beta_5
let ibeta[6] = $beta_6
let ibeta[7] = $beta_7
let ibeta[8] = $beta_8
let ibeta[9] = $beta_9
let ibeta[10] = $beta_10
let ibeta[11] = $beta_11
let ibeta[12] = $beta_12
let ibeta[13] = $beta_13
let iflat = vector(4)
let iflat[0] = $flat_0
let iflat[1] = $flat_1
let iflat[2] = $flat_2
let iflat[3] = $flat_3
let beta_t = vector(3)
let beta_t[0] = mean(ibeta)
let beta_t[1] = $beta_cold
let beta_t[2] = $beta_hot
let flat_t = vector(3)
let flat_t[0] = mean(iflat)
let flat_t[1] = $flat_cold
let flat_t[2] = $flat_hot

* spread, with known answers in both orders (20 %)
let ka = vector(3)
let ka[0] = 9
let ka[1] = 11
let ka[2] = 10
let kb = vector(3)
let kb[0] = 11
let kb[1] = 9
let kb[2] = 10
foreach vn ka kb ibeta iflat beta_t flat_t
  let sp = 100 * (vecmax($vn) - vecmin($vn)) / mean($vn)
  set spread_$vn = "$&sp"
end
if abs($spread_ka - 20) > 1e-6
  echo "ERROR: known answer missed: spread, order 9 11 10"
end
if abs($spread_kb - 20) > 1e-6
  echo "ERROR: known answer missed: spread, order 11 9 10"
end
let ref_tstart_frac = $tst_1 / trampc
if abs(ref_tstart_frac - 0.9) > 0.002
  echo "ERROR: known answer missed: start-up read on the reference ramp"
end
let p_standby_uw = $p_standby_s
let ileg_off_na = $ileg_off_s
let ileg_min_ua = vecmin(ibeta) * 1e6
let ileg_max_ua = vecmax(ibeta) * 1e6
let ileg_mean_ua = mean(ibeta) * 1e6
let ileg_spread_pct = $spread_ibeta
let ileg_cold_ua = $beta_cold * 1e6
let ileg_hot_ua = $beta_hot * 1e6
let ileg_temp_pct = $spread_beta_t
let flat_min_ua = vecmin(iflat) * 1e6
let flat_max_ua = vecmax(iflat) * 1e6
let flat_mean_ua = mean(iflat) * 1e6
let flat_spread_pct = $spread_iflat
let flat_cold_ua = $flat_cold * 1e6
let flat_hot_ua = $flat_hot * 1e6
let flat_temp_pct = $spread_flat_t
let vpin_min_v = $vpin_min_s
let vpin_max_v = $vpin_max_s
let p_on_uw = $p_on_s
let istart_ua = $fin_0 * 1e6
let tstart_us = $tst_0 * 1e6
let istart_flat_ua = $fin_2 * 1e6
let tstart_flat_us = $tst_2 * 1e6
echo "p_standby_uw = $&p_standby_uw"
echo "ileg_off_na = $&ileg_off_na"
echo "ileg_min_ua = $&ileg_min_ua"
echo "ileg_max_ua = $&ileg_max_ua"
echo "ileg_mean_ua = $&ileg_mean_ua"
echo "ileg_spread_pct = $&ileg_spread_pct"
echo "ileg_cold_ua = $&ileg_cold_ua"
echo "ileg_hot_ua = $&ileg_hot_ua"
echo "ileg_temp_pct = $&ileg_temp_pct"
echo "flat_min_ua = $&flat_min_ua"
echo "flat_max_ua = $&flat_max_ua"
echo "flat_mean_ua = $&flat_mean_ua"
echo "flat_spread_pct = $&flat_spread_pct"
echo "flat_cold_ua = $&flat_cold_ua"
echo "flat_hot_ua = $&flat_hot_ua"
echo "flat_temp_pct = $&flat_temp_pct"
echo "vpin_min_v = $&vpin_min_v"
echo "vpin_max_v = $&vpin_max_v"
echo "p_on_uw = $&p_on_uw"
echo "istart_ua = $&istart_ua"
echo "tstart_us = $&tstart_us"
echo "istart_flat_ua = $&istart_flat_ua"
echo "tstart_flat_us = $&tstart_flat_us"
echo "ref_tstart_frac = $&ref_tstart_frac"
.endc
.end
