ONDAC pgate bench: gated rail rise and reset release at pd release
* ==========================================================================
* pgate.sp    gated rail rise and reset release, whole macro
* ==========================================================================
.include ../ip/ondac.spice
.include fixture.spice

* --------------------------------------------------------------------------
* Timeline
* --------------------------------------------------------------------------
* One wake-up at code 63, run until ready has risen.
.param tclk  = {1/fclk}
.param tw    = {3*tclk + 10n}
.param tstop = {tw + 320n}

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
vclk   clk_s 0 pulse(0 {vdd} 0 {tpin_clk} {tpin_clk} {tclk/2 - tpin_clk} {tclk})
vpd    pd_s  0 pwl(0 {vdd} {tw} {vdd} {tw+tpin} 0
+                  {tw+0.3n} 0 {tw+0.5n} 0 {tw+0.7n} 0 {tw+0.9n} 0 {tw+1.1n} 0 {tw+1.3n} 0 {tw+1.5n} 0
+                  {tw+1.7n} 0 {tw+1.9n} 0 {tw+2.1n} 0 {tw+2.3n} 0 {tw+2.5n} 0 {tw+2.7n} 0 {tw+2.9n} 0 {tw+3.1n} 0)
vdhi   dhi_s 0 {vdd}

rclk   clk_s clk  {rpin}
rpd    pd_s  pd   {rpin}
rd0    dhi_s d0   {rpin}
rd1    dhi_s d1   {rpin}
rd2    dhi_s d2   {rpin}
rd3    dhi_s d3   {rpin}
rd4    dhi_s d4   {rpin}
rd5    dhi_s d5   {rpin}

* Time-step marks
* These sources drive nothing. Their corners put time-step breakpoints
* 0.1 to 1.3 ns after every clock edge, where the sequencer's cells switch,
* and the pd source has some every 0.2 ns from 0.3 to 3.1 ns after its
* release, where the rail rises and the power gate lets the sequencer's
* reset go (doc/notes/top-run-time.md). Marks from 1.7 ns only let the run
* stop at ss_hot with the planted fault that releases the reset with pd.
vmark1 mark1 0 pulse(0 1 0.1n 0.1n 0.15n 0.1n {tclk/2})
rmark1 mark1 0 1k
vmark2 mark2 0 pulse(0 1 0.6n 0.3n 0.4n 0.3n {tclk/2})
rmark2 mark2 0 1k

* --------------------------------------------------------------------------
* Macro and its loads
* --------------------------------------------------------------------------
* Trim pins at code 32, no trim
vtrim  trim_on 0 {vdd}
xdut   vref_hi vref_lo ibias d0 d1 d2 d3 d4 d5 0 0 0 0 0 trim_on pd clk vout ready vdd 0 ondac
cload  vout 0 {cload}
xbrdy  ready_out ready vdrv 0 sg13g2_buf_1

.save v(xdut.vdd_g) v(xdut.seq_pd) v(pd) v(ready) v(vout)
.option klu reltol=1e-3 trtol=7 rshunt=1e13
.tran 1n {tstop}

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
.meas tran t_pd    when v(pd)={vdd/2} fall=1
.meas tran t_rail  when v(xdut.vdd_g)={0.9*vdd} rise=1
.meas tran t_reset when v(xdut.seq_pd)={vdd/2} fall=1
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran rail_pd    find v(xdut.vdd_g) at={tw - 1n}
.meas tran rail_reset find v(xdut.vdd_g) when v(xdut.seq_pd)={vdd/2} fall=1
* from after the rail's rise at every corner, before any reset release
.meas tran rail_min   min v(xdut.vdd_g) from={tw + 1.8n} to={tstop}
.meas tran rail_up_ns        param='(t_rail - t_pd) * 1e9'
.meas tran reset_ns          param='(t_reset - t_pd) * 1e9'
.meas tran reset_after_rail_ns param='(t_reset - t_rail) * 1e9'
.meas tran rail_reset_pct    param='rail_reset / vdd * 100'
.meas tran rail_min_pct      param='rail_min / vdd * 100'
.meas tran rail_pd_mv        param='rail_pd * 1e3'
.meas tran ready_ns          param='(t_ready - t_pd) * 1e9'
.end
