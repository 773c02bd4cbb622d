ONDAC string and tree unit bench
* ==========================================================================
* string_tree.sp        reference string and tap selector testbench
* ==========================================================================

.include ../../ip/ondac_string.spice
.include ../../ip/ondac_tree.spice

.option method=gear reltol=1e-4

* code bits
.param code = 63
.param b0   = {floor(code / 1) - 2 * floor(code / 2)}
.param b1   = {floor(code / 2) - 2 * floor(code / 4)}
.param b2   = {floor(code / 4) - 2 * floor(code / 8)}
.param b3   = {floor(code / 8) - 2 * floor(code / 16)}
.param b4   = {floor(code / 16) - 2 * floor(code / 32)}
.param b5   = {floor(code / 32) - 2 * floor(code / 64)}

* --------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------

vsup     vdd      0        {vdd}
vlo      ref_lo   0        {vref_lo}
rlo      ref_lo   vref_lo  {rref}
vhi      ref_hi   0        {vref_hi}
rhi      ref_hi   vref_hi  {rref}

* The dc value (switch closed) serves op and ac. The transient starts with
* the string open and closes S_top at 20 ns, after the code has settled.
ven      en_str_b 0        dc 0 pwl(0 {vdd} 20n {vdd} 21n 0)

vd0      d0       0        dc {b0 * vdd} pwl(0 0 1n 0 2n {b0 * vdd})
vd1      d1       0        dc {b1 * vdd} pwl(0 0 1n 0 2n {b1 * vdd})
vd2      d2       0        dc {b2 * vdd} pwl(0 0 1n 0 2n {b2 * vdd})
vd3      d3       0        dc {b3 * vdd} pwl(0 0 1n 0 2n {b3 * vdd})
vd4      d4       0        dc {b4 * vdd} pwl(0 0 1n 0 2n {b4 * vdd})
vd5      d5       0        dc {b5 * vdd} pwl(0 0 1n 0 2n {b5 * vdd})

* --------------------------------------------------------------------------
* Device under test
* --------------------------------------------------------------------------

xstring vref_hi vref_lo en_str_b
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36
+ t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60
+ t61 t62 t63
+ vdd 0 ondac_string

xtree vref_lo
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36
+ t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60
+ t61 t62 t63
+ d0 d1 d2 d3 d4 d5 vsel vdd 0 ondac_tree

* follower input pair
cpair    vsel     0        30f

* source resistance probe
iprobe   0        vsel     dc 0 ac 1

* --------------------------------------------------------------------------
* Measurements
* --------------------------------------------------------------------------

.control
set num_threads=1

* string on
op
let istring_ua   = -i(vhi) * 1e6
let stop_drop_mv = (v(vref_hi) - v(xstring.top)) * 1e3
echo "istring_ua = $&istring_ua"
echo "stop_drop_mv = $&stop_drop_mv"

* string off, current drawn from each reference
let vsupply = v(vdd)
alter ven dc = vsupply
op
let ilo_off_na = -i(vlo) * 1e9
let ihi_off_na = -i(vhi) * 1e9
echo "ilo_off_na = $&ilo_off_na"
echo "ihi_off_na = $&ihi_off_na"
alter ven dc = 0

* tap error against the ideal reference, and the part of it that leakage
* drops across the closed path (vsel against its own tap)
foreach c 0 21 32 42 63
  alterparam code = $c
  reset
  op
  let lsb = (v(ref_hi) - v(ref_lo)) / 64
  let tap_err_mv = (v(vsel) - v(ref_lo) - $c * lsb) * 1e3
  if $c = 0
    let vtap = v(vref_lo)
  else
    let vtap = v(t{$c})
  end
  let path_err_uv = (v(vsel) - vtap) * 1e6
  echo "tap_err{$c}_mv = $&tap_err_mv"
  echo "path_err{$c}_uv = $&path_err_uv"
end

* source resistance, its -3 dB corner with the 30 fF pair load, and the
* impedance near the follower's crossover
foreach c 0 32 63
  alterparam code = $c
  reset
  ac dec 20 1k 10g
  let f3db = -1e6
  let z50 = -1e3
  let z150 = -1e3
  let zsel = mag(v(vsel))
  let zdc = zsel[0]
  let z3db = zdc / sqrt(2)
  meas ac f3db when zsel = z3db
  meas ac z50 find zsel at=50e6
  meas ac z150 find zsel at=150e6
  let rsrc_kohm = zdc / 1e3
  let f3db_mhz = f3db / 1e6
  let z50_kohm = z50 / 1e3
  let z150_kohm = z150 / 1e3
  echo "rsrc{$c}_kohm = $&rsrc_kohm"
  echo "f3db{$c}_mhz = $&f3db_mhz"
  echo "z50_{$c}_kohm = $&z50_kohm"
  echo "z150_{$c}_kohm = $&z150_kohm"
end

* settling to 1.6 mV after S_top closes at 20.5 ns (50 % point)
foreach c 63 32
  alterparam code = $c
  reset
  op
  let vfinal = v(vsel)
  set vfinal = "$&vfinal"
  tran 0.05n 400n 0 0.05n
  let outside = abs(v(vsel) - $vfinal) gt 1.6e-3
  let tlast = vecmax(time * outside)
  let tsettle_ns = (tlast - 20.5e-9) * 1e9
  if tlast > 390e-9
    let tsettle_ns = 1e9
  end
  echo "tsettle{$c}_ns = $&tsettle_ns"
end
.endc

.end
