ONDAC string bench: tap linearity and S_top drop of the reference string
* ==========================================================================
* string.sp    tap linearity of the reference string alone
* ==========================================================================
.include ../ip/ondac_string.spice

* --------------------------------------------------------------------------
* Supplies and references, S_top closed
* --------------------------------------------------------------------------
vvdd   vdd      0 {vdd}
vhi    hi_src   0 {vref_hi}
rhi    hi_src   vref_hi {rref}
vlo    lo_src   0 {vref_lo}
rlo    lo_src   vref_lo {rref}
ven    en_str_b 0 0

* --------------------------------------------------------------------------
* String
* --------------------------------------------------------------------------
xdut   vref_hi vref_lo en_str_b
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36
+ t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60
+ t61 t62 t63
+ vdd 0 ondac_string

* --------------------------------------------------------------------------
* Endpoint-fit INL of t0 (vref_lo) to t63, and the drop across S_top
* --------------------------------------------------------------------------
* The fit runs through t0 and t63, and the result is given in LSB of
* (vref_hi - vref_lo) / 64 at the sources, 3.125 mV.
.control
op
let lsb  = (v(hi_src) - v(lo_src)) / 64
let taps = vector(64)
let taps[0] = v(vref_lo)
let k = 1
repeat 63
  let taps[k] = v(t{$&k})
  let k = k + 1
end
let span = taps[63] - taps[0]
let fit  = taps[0] + vector(64) * span / 63
let tap_inl_lsb = vecmax(abs(taps - fit)) / lsb

* A string that is open or shorted somewhere leaves no span to fit.
if span < 32 * lsb
  let tap_inl_lsb = 1e3
end
let stop_drop_mv = (v(vref_hi) - v(xdut.top)) * 1e3
echo "tap_inl_lsb = $&tap_inl_lsb"
echo "stop_drop_mv = $&stop_drop_mv"
.endc
.end
