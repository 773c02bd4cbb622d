* follower block bench: DC error, loop gain, tail current, wake-up
* ==========================================================================
* follower.sp    follower and bias, DC, loop and wake-up
* ==========================================================================

.include sg13g2_stdcell.spice

.param vin_wake = 0.896875
.param rsrc     = 100k
.param tclk     = 31.25n
.param t_bias   = 20n
.param t_buf    = {t_bias + tclk}
.param t_rel    = {t_buf + 45n}

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
vsup  vdd   0 {vdd}
vrail rail  0 {vdd}
vdig  drail 0 {vdd}

* 20 uA from a PMOS mirror on the bench rail, so it stops when the switch opens
iref  pref 0 {ibias}
xpr1  pref pref rail rail sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpr2  pout pref rail rail sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u
vsns  pout ibias 0

* --------------------------------------------------------------------------
* Enables through kit buffers, 1 ns edges
* --------------------------------------------------------------------------
* The DC values (active) serve op and ac, the PWL (power-down first) serves tran.
ven1 a_bias 0 dc {vdd} pwl(0 0 {t_bias} 0 {t_bias + 1n} {vdd})
ven2 a_buf  0 dc {vdd} pwl(0 0 {t_buf} 0 {t_buf + 1n} {vdd})
ven3 a_pd   0 dc 0     pwl(0 {vdd} {t_rel} {vdd} {t_rel + 1n} 0)
xb1 en_bias a_bias drail 0 sg13g2_buf_1
xb2 en_buf  a_buf  drail 0 sg13g2_buf_1
xb3 pull_dn a_pd   drail 0 sg13g2_buf_1

* --------------------------------------------------------------------------
* Source, follower and load
* --------------------------------------------------------------------------
vsrc src 0 dc {vin_wake}
rsrc src inp {rsrc}

* Loop break at inn, a short at DC and open above a fraction of a uHz
lbrk out inn 1T
cbrk inn inj 1
vinj inj 0 dc 0 ac 1

* Trim pins at code 32, no trim
vtrim  trim_on 0 {vdd}
xota  inp inn out vbn en_buf pull_dn 0 0 0 0 0 trim_on vdd 0 ondac_ota
xbias ibias vbn out en_bias en_buf pull_dn vdd 0 ondac_bias
cl out 0 {cload}

.option method=gear reltol=1e-4

.control
set num_threads=1
let pm_all = vector(3)
let vin_list = vector(3)
let vin_list[0] = 0.7
let vin_list[1] = 0.8
let vin_list[2] = 0.896875
let k = 0

* --------------------------------------------------------------------------
* Error, loop gain and phase margin at three inputs
* --------------------------------------------------------------------------
dowhile k < 3
  let vin_now = vin_list[k]
  alter vsrc dc = $&vin_now
  op
  let err = (v(out) - v(src)) * 1e3
  let idd = -i(vsup) * 1e6
  let iin = i(vsns) * 1e6
  let total = idd + iin
  let mv = vin_now * 1000
  echo "vin_mv = $&mv"
  echo "err_mv = $&err"
  if k = 1
    echo "itail_ua = $&idd"
    echo "ibias_ua = $&iin"
    echo "idd_on_ua = $&total"
  end
  ac dec 40 1 1G
  let loop = -v(out) / v(inn)
  let loop_db = db(loop)
  let loop_ph = 180 + cph(loop) * 180 / pi
  meas ac f_unity when loop_db = 0
  meas ac pm find loop_ph at = f_unity
  let a0 = loop_db[0]
  let fu = f_unity / 1e6
  let pm_all[k] = pm
  echo "a0_db = $&a0"
  echo "fu_mhz = $&fu"
  echo "pm_deg_at = $&pm"
  let k = k + 1
end
let pm_min = vecmin(pm_all)
echo "pm_deg = $&pm_min"

* --------------------------------------------------------------------------
* Wake-up from power-down at the top code
* --------------------------------------------------------------------------
alter vsrc dc = 0.896875
alter lbrk = 1n
alter cbrk = 1e-18
tran 0.2n 1.2u 0 0.2n
meas tran v_final avg v(out) from=1.1u to=1.2u
let supply = -i(vsup) + i(vsns)
meas tran i_pd avg supply from=4n to=18n
let pd_ua = i_pd * 1e6
echo "idd_pd_ua = $&pd_ua"
let outside = abs(v(out) - v_final) gt 1.6m
let t_out = vecmax(time * outside)
let wake = (t_out - 20n) * 1e9
let settle = (t_out - 96.25n) * 1e9
let final_err = (v_final - 0.896875) * 1e3
echo "final_err_mv = $&final_err"
echo "wake_ns = $&wake"
echo "settle_ns = $&settle"
.endc

.end
