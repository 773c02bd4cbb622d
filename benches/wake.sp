ONDAC wake bench: one wake-up of the whole macro at code 63
* ==========================================================================
* wake.sp    shortest whole-macro wake-up, code 63
* ==========================================================================
.include ../ip/ondac.spice
.include fixture.spice

* --------------------------------------------------------------------------
* Timeline
* --------------------------------------------------------------------------
* One wake-up at code 63 just after a rising clock edge, then pd.
.param tclk = {1/fclk}
.param tw1 = {4*tclk + 3n}    tp1 = {tw1 + 800n}
.param tstop = {tp1 + 120n}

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
* Each pin is reached through rpin from a source that ramps as a kit
* buffer's output does (fixture.spice).
vclk   clk_s 0 pulse(0 {vdd} 0 {tpin_clk} {tpin_clk} {tclk/2 - tpin_clk} {tclk})
vpd    pd_s  0 pwl(0 {vdd} {tw1} {vdd} {tw1+tpin} 0
+                  {tw1+1.7n} 0 {tw1+1.9n} 0 {tw1+2.1n} 0 {tw1+2.3n} 0 {tw1+2.5n} 0 {tw1+2.7n} 0 {tw1+2.9n} 0 {tw1+3.1n} 0
+                  {tp1} 0 {tp1+tpin} {vdd})
* code 63
vd0    d0_s  0 {vdd}
vd1    d1_s  0 {vdd}
vd2    d2_s  0 {vdd}
vd3    d3_s  0 {vdd}
vd4    d4_s  0 {vdd}
vd5    d5_s  0 {vdd}

rclk   clk_s clk  {rpin}
rpd    pd_s  pd   {rpin}
rd0    d0_s  d0   {rpin}
rd1    d1_s  d1   {rpin}
rd2    d2_s  d2   {rpin}
rd3    d3_s  d3   {rpin}
rd4    d4_s  d4   {rpin}
rd5    d5_s  d5   {rpin}

* Time-step marks
* These sources drive nothing. Their corners put time-step breakpoints
* 0.1 to 1.3 ns after every clock edge, where the sequencer's cells switch,
* and the pd source has some every 0.2 ns from 1.7 to 3.1 ns after its
* release, where the power gate lets the sequencer's reset go
* (doc/notes/top-run-time.md).
vmark1 mark1 0 pulse(0 1 0.1n 0.1n 0.15n 0.1n {tclk/2})
rmark1 mark1 0 1k
vmark2 mark2 0 pulse(0 1 0.6n 0.3n 0.4n 0.3n {tclk/2})
rmark2 mark2 0 1k

* --------------------------------------------------------------------------
* Macro and its loads
* --------------------------------------------------------------------------
* Trim pins, static, at code 32 unless a row sets trim
.param trim = 32
.func trimbit(k) {floor(trim / 2**k) - 2*floor(trim / 2**(k+1))}
vtrim0 trim0 0 {vdd * trimbit(0)}
vtrim1 trim1 0 {vdd * trimbit(1)}
vtrim2 trim2 0 {vdd * trimbit(2)}
vtrim3 trim3 0 {vdd * trimbit(3)}
vtrim4 trim4 0 {vdd * trimbit(4)}
vtrim5 trim5 0 {vdd * trimbit(5)}
xdut   vref_hi vref_lo ibias d0 d1 d2 d3 d4 d5 trim0 trim1 trim2 trim3 trim4 trim5 pd clk
+      vout ready vdd 0 ondac
cload  vout 0 {cload}
xbrdy  ready_out ready vdrv 0 sg13g2_buf_1

.save v(vout) v(ready) v(pd) v(xdut.pull_dn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
* Fast pin ramps put a breakpoint where the input cells switch, and
* with them the run holds at every corner with reltol 1e-3 and the default
* trtol, at a quarter of the time points of reltol 1e-4 and trtol 1.
.option klu reltol=1e-3 trtol=7 rshunt=1e13
.tran 1n {tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
rusage trantime tranpoints traniter tranaccept tranrejected
wrdata wake.dat v(vout) v(ready) v(pd) v(xdut.pull_dn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
