ONDAC code bench: code changes at the edges of the load window
* ==========================================================================
* code.sp    code changes close to clock edges, whole macro
* ==========================================================================
.include ../ip/ondac.spice
.include fixture.spice

* --------------------------------------------------------------------------
* Timeline
* --------------------------------------------------------------------------
* Wake-up at code 21, then code 42 arriving 0.3 ns before a rising clock
* edge, a 10 ns pulse to code 63 between two edges while ready is high, and
* code 0 arriving 0.3 ns after an edge. The pin ramps are 50 ps long and
* start at the stated time from the clock's.
.param tclk = {1/fclk}
.param tw   = {2*tclk + 3n}
.param tbef = {14*tclk - 0.3n}
.param tpul = {27*tclk + tclk/2}  tpend = {tpul + 10n}
.param taft = {33*tclk + 0.3n}
.param tstop = {taft + 400n}

* --------------------------------------------------------------------------
* Supplies, references and bias
* --------------------------------------------------------------------------
vvdd   vdd    0 {vdd}
vdrv   vdrv   0 {vdd}
vhi    hi_src 0 {vref_hi}
rhi    hi_src vref_hi {rref}
vlo    lo_src 0 {vref_lo}
rlo    lo_src vref_lo {rref}
xib    ibias_m vdrv bench_ibias
vib    ibias_m ibias 0

* --------------------------------------------------------------------------
* Clock, power-down and code
* --------------------------------------------------------------------------
* The pins are driven straight from the sources. Kit buffers in front of
* them cost an eighth of the top bench's run time, and only the height
* of the held spike moved without them.
vclk   clk   0 pulse(0 {vdd} 0 50p 50p {tclk/2 - 50p} {tclk})
vpd    pd    0 pwl(0 {vdd} {tw} {vdd} {tw+50p} 0)
* codes 21, 42, 63 (pulse), 42, 0
vd0    d0    0 pwl(0 {vdd} {tbef} {vdd} {tbef+50p} 0 {tpul} 0 {tpul+50p} {vdd}
+                  {tpend} {vdd} {tpend+50p} 0)
vd1    d1    0 pwl(0 0 {tbef} 0 {tbef+50p} {vdd} {taft} {vdd} {taft+50p} 0)
vd2    d2    0 pwl(0 {vdd} {tbef} {vdd} {tbef+50p} 0 {tpul} 0 {tpul+50p} {vdd}
+                  {tpend} {vdd} {tpend+50p} 0)
vd3    d3    0 pwl(0 0 {tbef} 0 {tbef+50p} {vdd} {taft} {vdd} {taft+50p} 0)
vd4    d4    0 pwl(0 {vdd} {tbef} {vdd} {tbef+50p} 0 {tpul} 0 {tpul+50p} {vdd}
+                  {tpend} {vdd} {tpend+50p} 0)
vd5    d5    0 pwl(0 0 {tbef} 0 {tbef+50p} {vdd} {taft} {vdd} {taft+50p} 0)

* --------------------------------------------------------------------------
* Macro and its loads
* --------------------------------------------------------------------------
xdut   vref_hi vref_lo ibias d0 d1 d2 d3 d4 d5 pd clk vout ready vdd 0 ondac
cload  vout 0 {cload}
xbrdy  ready_out ready vdrv 0 sg13g2_buf_1

.save v(vout) v(ready) v(pd) v(clk) v(xdut.pull_dn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
* Fast pin ramps put a breakpoint where the input cells switch, and
* with them the run holds at every corner with reltol 1e-3 and the default
* trtol, at a quarter of the time points of reltol 1e-4 and trtol 1.
.option klu reltol=1e-3 trtol=7
.tran 1n {tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
rusage trantime tranpoints traniter tranaccept tranrejected
wrdata code.dat v(vout) v(ready) v(pd) v(clk) v(xdut.pull_dn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
