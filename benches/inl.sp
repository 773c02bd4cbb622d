ONDAC inl bench: static transfer of the analog core over all 64 codes
* ==========================================================================
* inl.sp    static transfer of the analog core, 64 codes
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
* Code sweep and static enables through kit buffers
* --------------------------------------------------------------------------
* The swept index steps through the codes in Gray order, so one bit changes
* a step. A binary count needed more than twice the Newton iterations, and
* gmin stepping at a third of its steps.
vindex index 0 0
.func bit(n)  {floor(floor(v(index) + 0.5) / 2**n) - 2*floor(floor(v(index) + 0.5) / 2**(n+1))}
.func gray(n) {bit(n) + bit(n+1) - 2*bit(n)*bit(n+1)}
bcode  code 0 v = {gray(0) + 2*gray(1) + 4*gray(2) + 8*gray(3) + 16*gray(4) + 32*gray(5)}
bd0    d0_s 0 v = {vdd} * gray(0)
bd1    d1_s 0 v = {vdd} * gray(1)
bd2    d2_s 0 v = {vdd} * gray(2)
bd3    d3_s 0 v = {vdd} * gray(3)
bd4    d4_s 0 v = {vdd} * gray(4)
bd5    d5_s 0 v = {vdd} * gray(5)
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
* Analog core and load
* --------------------------------------------------------------------------
* Trim pins at code 32, no trim
vtrim  trim_on 0 {vdd}
xcore  vref_hi vref_lo ibias d0 d1 d2 d3 d4 d5 0 0 0 0 0 trim_on on on on off vout vout vdd 0 ondac_core
cload  vout 0 {cload}

* Tight tolerances: a step is 3.125 mV, and the default reltol leaves 0.8 mV.
* On mismatch samples most code changes need gmin stepping once the trim's
* switches hang on mir. Going to it at once, in steps of 1.5, with rshunt of
* 1e13 Ohm, took 19 CPU minutes for the 31 ss_cold runs, against 23 with
* steps of 2, with the same levels. KLU takes about 14 % less time an
* iteration than Sparse on this core, and moved no level by more than
* 1 nV (ss_cold sample 6).
.option klu reltol=1e-6 vntol=1e-8 rshunt=1e13 gminfactor=1.5 noopiter
.dc vindex 0 63 1

.control
set wr_singlescale
set wr_vecnames
run
let code = v(code)
let level = v(vout)
wrdata inl.dat code level
.endc
.end
