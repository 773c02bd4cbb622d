ONDAC trim sweep bench: every trim code at code 32
* ==========================================================================
* trim_sweep.sp    follower trim step and range, 64 codes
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
* Trim sweep, code 32 and static enables through kit buffers
* --------------------------------------------------------------------------
* The swept index steps through the trim codes in Gray order, so one bit
* changes a step. At tt this took 12,300 iterations where a binary count
* took 24,500, because a unit that turns on falls back to gmin stepping.
vindex index 0 0
.func bit(n)  {floor(floor(v(index) + 0.5) / 2**n) - 2*floor(floor(v(index) + 0.5) / 2**(n+1))}
.func gray(n) {bit(n) + bit(n+1) - 2*bit(n)*bit(n+1)}
btcode tcode 0 v = {gray(0) + 2*gray(1) + 4*gray(2) + 8*gray(3) + 16*gray(4) + 32*gray(5)}
bt0    t0_s 0 v = {vdd} * gray(0)
bt1    t1_s 0 v = {vdd} * gray(1)
bt2    t2_s 0 v = {vdd} * gray(2)
bt3    t3_s 0 v = {vdd} * gray(3)
bt4    t4_s 0 v = {vdd} * gray(4)
bt5    t5_s 0 v = {vdd} * gray(5)
xbt0   trim0 t0_s vdrv 0 sg13g2_buf_1
xbt1   trim1 t1_s vdrv 0 sg13g2_buf_1
xbt2   trim2 t2_s vdrv 0 sg13g2_buf_1
xbt3   trim3 t3_s vdrv 0 sg13g2_buf_1
xbt4   trim4 t4_s vdrv 0 sg13g2_buf_1
xbt5   trim5 t5_s vdrv 0 sg13g2_buf_1

xbhi   high  vdrv  vdrv 0 sg13g2_buf_1
xblo   low   0     vdrv 0 sg13g2_buf_1

* --------------------------------------------------------------------------
* Analog core and load
* --------------------------------------------------------------------------
xcore  vref_hi vref_lo ibias low low low low low high trim0 trim1 trim2 trim3 trim4 trim5
+      high high high low vout vout vdd 0 ondac_core
cload  vout 0 {cload}

* Options as in the trim bench
.option klu reltol=1e-6 vntol=1e-8 gminfactor=1.5 noopiter rshunt=1e13
.dc vindex 0 63 1

.control
run

* --------------------------------------------------------------------------
* Levels in trim code order
* --------------------------------------------------------------------------
let points = length(v(vout))
if points ne 64
  echo "Error: the sweep ended after $&points of 64 trim codes"
  quit 1
end
let code  = v(tcode)
let level = vector(64) * 0 - 1
let index = 0
let trim  = 0
dowhile index < 64
  let trim = code[index]
  let level[trim] = v(vout)[index]
  let index = index + 1
end
if vecmin(level) < 0
  echo "Error: a trim code is missing from the sweep"
  quit 1
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
let lsb          = (v(hi_src)[0] - v(lo_src)[0]) / 64
let step         = (level[1,63] - level[0,62]) / lsb
let step_min_lsb = vecmin(step)
let step_max_lsb = vecmax(step)
let range_lo_mv  = (level[0] - level[32]) * 1e3
let range_hi_mv  = (level[63] - level[32]) * 1e3
print step_min_lsb step_max_lsb range_lo_mv range_hi_mv

* Each step under one name, so one row holds all 63 to both limits
let step_lsb = 0
let index    = 0
dowhile index < 63
  let step_lsb = step[index]
  print step_lsb
  let index = index + 1
end
rusage time totiter
.endc
.end
