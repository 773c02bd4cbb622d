ONDAC stab bench: follower loop gain through the string and tree
* ==========================================================================
* stab.sp    follower loop gain at codes 0, 32 and 63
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
* Code and static enables through kit buffers
* --------------------------------------------------------------------------
vcode  code 0 0
.func bit(n) {floor(floor(v(code) + 0.5) / 2**n) - 2*floor(floor(v(code) + 0.5) / 2**(n+1))}
bd0    d0_s 0 v = {vdd} * bit(0)
bd1    d1_s 0 v = {vdd} * bit(1)
bd2    d2_s 0 v = {vdd} * bit(2)
bd3    d3_s 0 v = {vdd} * bit(3)
bd4    d4_s 0 v = {vdd} * bit(4)
bd5    d5_s 0 v = {vdd} * bit(5)
xbd0   d0  d0_s  vdrv 0 sg13g2_buf_1
xbd1   d1  d1_s  vdrv 0 sg13g2_buf_1
xbd2   d2  d2_s  vdrv 0 sg13g2_buf_1
xbd3   d3  d3_s  vdrv 0 sg13g2_buf_1
xbd4   d4  d4_s  vdrv 0 sg13g2_buf_1
xbd5   d5  d5_s  vdrv 0 sg13g2_buf_1

von    on_s  0 {vdd}
voff   off_s 0 0
xbon   on    on_s  vdrv 0 sg13g2_buf_1
xboff  off   off_s vdrv 0 sg13g2_buf_1

* --------------------------------------------------------------------------
* Analog core with a series test source at the inverting input
* --------------------------------------------------------------------------
* The source sits between vout and the M2 gate, so the gate still loads
* vout. The gate is the high-impedance side, so v(vout) / v(vfb) is the
* loop gain.
* Trim pins at code 32, no trim
vtrim  trim_on 0 {vdd}
xcore  vref_hi vref_lo ibias d0 d1 d2 d3 d4 d5 0 0 0 0 0 trim_on on on on off vout vfb vdd 0 ondac_core
cload  vout 0 {cload}
vinj   vfb vout dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
foreach code 0 32 63
  alter vcode dc = $code
  ac dec 40 1k 10g
  let loop = -v(vout) / v(vfb)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac fu_hz when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=fu_hz
  meas ac a0_db find loop_db at=1e3
  let pm_deg = 180 + phase_deg
  print pm_deg
  wrdata stab_{$code}.dat loop_db loop_deg
end
.endc
.end
