ONDAC trim bench: trim search at code 32, residual, range ends and drift
* ==========================================================================
* trim.sp    follower trim search and drift from 27 C
* ==========================================================================
.include ../ip/ondac.spice
.include fixture.spice

* --------------------------------------------------------------------------
* Supplies, references and bias
* --------------------------------------------------------------------------
vvdd   vdd    0 {vdd}
vdrv   vdrv   0 {vdd}
vhi    hi_src 0 {vref_hi}
rhi    hi_src vref_hi {rref}
vlo    lo_src 0 {vref_lo}
rlo    lo_src vref_lo {rref}
xib    ibias vdrv bench_ibias

* --------------------------------------------------------------------------
* Code, trim and enables through kit buffers
* --------------------------------------------------------------------------
* The pin levels follow vdrv, so altering the rail moves them with it.
vcode  code  0 32
vtrim  tcode 0 32
.func dbit(n) {floor(floor(v(code) + 0.5) / 2**n) - 2*floor(floor(v(code) + 0.5) / 2**(n+1))}
.func tbit(n) {floor(floor(v(tcode) + 0.5) / 2**n) - 2*floor(floor(v(tcode) + 0.5) / 2**(n+1))}
bd0    d0_s 0 v = v(vdrv) * dbit(0)
bd1    d1_s 0 v = v(vdrv) * dbit(1)
bd2    d2_s 0 v = v(vdrv) * dbit(2)
bd3    d3_s 0 v = v(vdrv) * dbit(3)
bd4    d4_s 0 v = v(vdrv) * dbit(4)
bd5    d5_s 0 v = v(vdrv) * dbit(5)
xbd0   d0  d0_s  vdrv 0 sg13g2_buf_1
xbd1   d1  d1_s  vdrv 0 sg13g2_buf_1
xbd2   d2  d2_s  vdrv 0 sg13g2_buf_1
xbd3   d3  d3_s  vdrv 0 sg13g2_buf_1
xbd4   d4  d4_s  vdrv 0 sg13g2_buf_1
xbd5   d5  d5_s  vdrv 0 sg13g2_buf_1

bt0    t0_s 0 v = v(vdrv) * tbit(0)
bt1    t1_s 0 v = v(vdrv) * tbit(1)
bt2    t2_s 0 v = v(vdrv) * tbit(2)
bt3    t3_s 0 v = v(vdrv) * tbit(3)
bt4    t4_s 0 v = v(vdrv) * tbit(4)
bt5    t5_s 0 v = v(vdrv) * tbit(5)
xbt0   trim0 t0_s vdrv 0 sg13g2_buf_1
xbt1   trim1 t1_s vdrv 0 sg13g2_buf_1
xbt2   trim2 t2_s vdrv 0 sg13g2_buf_1
xbt3   trim3 t3_s vdrv 0 sg13g2_buf_1
xbt4   trim4 t4_s vdrv 0 sg13g2_buf_1
xbt5   trim5 t5_s vdrv 0 sg13g2_buf_1

xbon   on    vdrv  vdrv 0 sg13g2_buf_1
xboff  off   0     vdrv 0 sg13g2_buf_1

* --------------------------------------------------------------------------
* Analog core and load
* --------------------------------------------------------------------------
xcore  vref_hi vref_lo ibias d0 d1 d2 d3 d4 d5 trim0 trim1 trim2 trim3 trim4 trim5
+      on on on off vout vout vdd 0 ondac_core
cload  vout 0 {cload}

* Operating points
* Every point is a fresh op. Continuing a paused sweep from the last
* solution saved little, because most trim units that turned on fell back
* to gmin stepping all the same. The direct first attempt never converged,
* so it is skipped. gmin steps of 2 took 220 to 320 iterations a point
* against about 650 with the default of 10 (trim block of 13369db), and
* steps of 1.5 took 4.6 CPU minutes for the 30 ss_cold samples against 5.7
* with 2, with the same figures. rshunt lets gmin stepping finish at ss,
* 27 C and trim code 36, where the nominal die otherwise fell through to
* ngspice's transient op, and moves the figures by under 3 uV. reltol stays
* at 1e-6 because at 1e-4 a continued operating point of this core stopped
* 0.26 mV short.
.option klu reltol=1e-6 vntol=1e-8 gminfactor=1.5 noopiter rshunt=1e13

.control
* Trim conditions
set trim_temp = 27
set trim_vdd  = 1.2

* --------------------------------------------------------------------------
* State
* --------------------------------------------------------------------------
* Vectors made before the first analysis live in the constant plot, which
* every later plot sees, so they survive 'destroy all'.
set corner_temp = $temp
let corner_t    = $temp
let corner_vdd  = @vvdd[dc]
let level       = vector(64)
let found       = vector(2)
let phases      = 2
let phase       = 0
let low         = 0
let high        = 0
let middle      = 0
let best        = 0
let lsb         = 0
let target      = 0
let vout_now    = 0
let vout_0      = 0
let vout_63     = 0
let vout_drift  = 0
let offset_mv        = 0
let trim_code        = 0
let code_27c         = 0
let residual_lsb     = 0
let residual_abs_lsb = 0
let err0_lsb         = 0
let err63_lsb        = 0
let spare_codes      = 0
let drift_lsb        = 0
let drift_abs_lsb    = 0
let op_points        = 0

* A corner at the trim conditions needs one search
if corner_t = $trim_temp
  if abs(corner_vdd - $trim_vdd) < 1e-6
    let phases = 1
  end
end

* --------------------------------------------------------------------------
* Trim search at code 32
* --------------------------------------------------------------------------
* The last phase runs at the corner, the one before it at the trim
* conditions. option temp takes effect at the next analysis and keeps the
* mismatch sample: the temp_switch bench at ff_hot read the same figures,
* to all ten digits, after the switch to 27 C as in runs started at 27 C
* with the same three seeds. The search finds the lowest code whose vout reaches the target, so
* that code and the one below it have both been simulated, and keeps the
* nearer of the two.
dowhile phase < phases
  if phase < phases - 1
    option temp = $trim_temp
    alter vvdd dc = $trim_vdd
    alter vdrv dc = $trim_vdd
  else
    option temp = $corner_temp
    alter vvdd dc = $&corner_vdd
    alter vdrv dc = $&corner_vdd
  end
  let level = level * 0 - 1
  let low   = 0
  let high  = 64
  while low < high
    let middle = floor((low + high) / 2)
    alter vtrim dc = $&middle
    destroy all
    op
    strcmp missing $curplot const
    if $missing = 0
      echo "Error: no operating point at trim code $&middle"
      quit 1
    end
    let op_points = op_points + 1
    let vout_now  = v(vout)
    let lsb       = (v(hi_src) - v(lo_src)) / 64
    let target    = v(lo_src) + 32 * lsb
    if middle = 32 & phase = phases - 1
      let offset_mv = (vout_now - target) * 1e3
    end
    let level[middle] = vout_now
    if vout_now >= target
      let high = middle
    else
      let low = middle + 1
    end
  end

  * Nearer of the two codes around the target
  let best = low
  if low = 64
    let best = 63
  end
  if low > 0 & low < 64
    if abs(level[low - 1] - target) <= abs(level[low] - target)
      let best = low - 1
    end
  end
  let found[phase] = best
  let phase = phase + 1
end
let code_27c  = found[0]
let trim_code = found[phases - 1]

* --------------------------------------------------------------------------
* Range ends at the corner, and the die as trimmed at 27 C
* --------------------------------------------------------------------------
let vout_drift = level[code_27c]
foreach code 32 0 63
  if $code = 32
    alter vtrim dc = $&code_27c
  else
    alter vtrim dc = $&trim_code
  end
  alter vcode dc = $code
  if $code ne 32 | vout_drift < 0
    destroy all
    op
    strcmp missing $curplot const
    if $missing = 0
      echo "Error: no operating point at code $code"
      quit 1
    end
    let op_points = op_points + 1
    if $code = 32
      let vout_drift = v(vout)
    end
    if $code = 0
      let vout_0 = v(vout)
    end
    if $code = 63
      let vout_63 = v(vout)
    end
  end
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
let residual_lsb     = (level[trim_code] - target) / lsb
let residual_abs_lsb = abs(residual_lsb)
let err0_lsb         = (vout_0 - target) / lsb + 32
let err63_lsb        = (vout_63 - target) / lsb - 31
let spare_codes      = 63 - trim_code
if trim_code < spare_codes
  let spare_codes = trim_code
end
let drift_lsb        = (vout_drift - target) / lsb
let drift_abs_lsb    = abs(drift_lsb)
print offset_mv trim_code code_27c
print residual_lsb residual_abs_lsb err0_lsb err63_lsb spare_codes
print drift_lsb drift_abs_lsb op_points
rusage time totiter
.endc
.end
