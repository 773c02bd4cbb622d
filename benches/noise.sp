ONDAC noise bench: output noise of the analog core at mid-code
* ==========================================================================
* noise.sp    output noise at code 32, 1 kHz to 100 MHz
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
vlo    lo_src 0 dc {vref_lo} ac 0
rlo    lo_src vref_lo {rref}
xib    ibias vdrv bench_ibias

* --------------------------------------------------------------------------
* Code 32 and static enables through kit buffers
* --------------------------------------------------------------------------
vd5    d5_s  0 {vdd}
vd0    d0_s  0 0
xbd5   d5  d5_s  vdrv 0 sg13g2_buf_1
xbd0   dlo d0_s  vdrv 0 sg13g2_buf_1

von    on_s  0 {vdd}
xbon   on    on_s  vdrv 0 sg13g2_buf_1

* --------------------------------------------------------------------------
* Analog core and load
* --------------------------------------------------------------------------
* Trim pins at code 32, no trim
vtrim  trim_on 0 {vdd}
xcore  vref_hi vref_lo ibias dlo dlo dlo dlo dlo d5 0 0 0 0 0 trim_on on on on dlo vout vout vdd 0 ondac_core
cload  vout 0 {cload}

* KLU stays off here, since it breaks .noise.
.control
noise v(vout) vlo dec 20 1k 100meg
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc
.end
