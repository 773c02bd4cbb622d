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
vpd    pd_s  0 pwl(0 {vdd} {tw} {vdd} {tw+tpin} 0)
vdhi   dhi_s 0 {vdd}

rclk   clk_s clk  {rpin}
rpd    pd_s  pd   {rpin}
rd0    dhi_s d0   {rpin}
rd1    dhi_s d1   {rpin}
rd2    dhi_s d2   {rpin}
rd3    dhi_s d3   {rpin}
rd4    dhi_s d4   {rpin}
rd5    dhi_s d5   {rpin}

* --------------------------------------------------------------------------
* Macro and its loads
* --------------------------------------------------------------------------
xdut   vref_hi vref_lo ibias d0 d1 d2 d3 d4 d5 pd clk vout ready vdd 0 ondac
cload  vout 0 {cload}
xbrdy  ready_out ready vdrv 0 sg13g2_buf_1

.save v(xdut.vdd_g) v(xdut.seq_pd) v(pd) v(ready) v(vout)
.option klu reltol=1e-3 trtol=7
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
.meas tran rail_min   min v(xdut.vdd_g) from={tw + 60n} to={tstop}
.meas tran rail_up_ns        param='(t_rail - t_pd) * 1e9'
.meas tran reset_ns          param='(t_reset - t_pd) * 1e9'
.meas tran reset_after_rail_ns param='(t_reset - t_rail) * 1e9'
.meas tran rail_reset_pct    param='rail_reset / vdd * 100'
.meas tran rail_min_pct      param='rail_min / vdd * 100'
.meas tran rail_pd_mv        param='rail_pd * 1e3'
.meas tran ready_ns          param='(t_ready - t_pd) * 1e9'
.end
