ONDAC power bench: supply current in power-down and when active
* ==========================================================================
* power.sp    supply current in power-down and when active
* ==========================================================================
.include ../ip/ondac.spice
.include fixture.spice

.param tclk = {1/fclk}
.param twake = {16*tclk + 3n}
.param tstop = {twake + 800n}
.param tavg  = {10*tclk}

* --------------------------------------------------------------------------
* Supplies, references and bias
* --------------------------------------------------------------------------
* Drivers sit on their own rail, so vvdd carries the macro alone.
vvdd   vdd    0 {vdd}
vdrv   vdrv   0 {vdd}
vhi    hi_src 0 {vref_hi}
rhi    hi_src vref_hi {rref}
vlo    lo_src 0 {vref_lo}
rlo    lo_src vref_lo {rref}
xib    ibias_m vdrv bench_ibias
vib    ibias_m ibias 0

* --------------------------------------------------------------------------
* Clock running throughout, pd released once, code 32
* --------------------------------------------------------------------------
vclk   clk_s 0 pulse(0 {vdd} 0 {tpin_clk} {tpin_clk} {tclk/2 - tpin_clk} {tclk})
vpd    pd_s  0 pwl(0 {vdd} {twake} {vdd} {twake+tpin} 0
+                  {twake+1.7n} 0 {twake+1.9n} 0 {twake+2.1n} 0 {twake+2.3n} 0 {twake+2.5n} 0 {twake+2.7n} 0 {twake+2.9n} 0 {twake+3.1n} 0)
vd5    d5_s  0 {vdd}
vd0    dlo_s 0 0

rclk   clk_s clk  {rpin}
rpd    pd_s  pd   {rpin}
rd0    dlo_s d0   {rpin}
rd1    dlo_s d1   {rpin}
rd2    dlo_s d2   {rpin}
rd3    dlo_s d3   {rpin}
rd4    dlo_s d4   {rpin}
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
* Trim pins at code 32, no trim
vtrim  trim_on 0 {vdd}
xdut   vref_hi vref_lo ibias d0 d1 d2 d3 d4 d5 0 0 0 0 0 trim_on pd clk vout ready vdd 0 ondac
cload  vout 0 {cload}
xbrdy  ready_out ready vdrv 0 sg13g2_buf_1

.save i(vvdd) i(vib) i(vhi) i(vlo) v(vout) v(ready)
.option klu rshunt=1e13
.tran 1n {tstop}

* Power-down: ten clock periods before pd falls, clock running.
.meas tran ivdd_pd avg i(vvdd) from={twake - tavg} to={twake}
.meas tran iib_pd  avg i(vib)  from={twake - tavg} to={twake}
.meas tran ihi_pd  avg i(vhi)  from={twake - tavg} to={twake}
.meas tran ilo_pd  avg i(vlo)  from={twake - tavg} to={twake}
* Active: the last ten clock periods, well after ready.
.meas tran ivdd_on avg i(vvdd) from={tstop - tavg} to={tstop}
.meas tran iib_on  avg i(vib)  from={tstop - tavg} to={tstop}
.meas tran ready_on find v(ready) at={tstop}

* Reference currents count too, so a string left connected in power-down shows.
.meas tran idd_pd_ua  param='(-ivdd_pd + iib_pd + abs(ihi_pd) + abs(ilo_pd)) * 1e6'
.meas tran iref_pd_ua param='(abs(ihi_pd) + abs(ilo_pd)) * 1e6'
.meas tran idd_on_ua  param='(-ivdd_on + iib_on) * 1e6'
.end
