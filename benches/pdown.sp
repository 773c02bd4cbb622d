ONDAC pdown bench: supply and pin current of the macro in power-down
* ==========================================================================
* pdown.sp    power-down current, clock running
* ==========================================================================
.include ../ip/ondac.spice
.include fixture.spice

.param tclk  = {1/fclk}
.param tstop = {6*tclk}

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
* Power-down, clock running, code 63
* --------------------------------------------------------------------------
* The d pins sit high, where every input gate of the unpowered cells has
* the full supply across its oxide.
vclk   clk_s 0 pulse(0 {vdd} 0 {tpin_clk} {tpin_clk} {tclk/2 - tpin_clk} {tclk})
vpd    pd_s  0 {vdd}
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
* Trim pins at code 32, no trim
vtrim  trim_on 0 {vdd}
xdut   vref_hi vref_lo ibias d0 d1 d2 d3 d4 d5 0 0 0 0 0 trim_on pd clk vout ready vdd 0 ondac
cload  vout 0 {cload}
xbrdy  ready_out ready vdrv 0 sg13g2_buf_1

.save i(vvdd) i(vib) i(vhi) i(vlo) i(vclk) i(vpd) i(vdhi) v(xdut.vdd_g) v(vout)
.option klu rshunt=1e13
.tran 1n {tstop}

* Five whole clock periods after the first
.meas tran ivdd avg i(vvdd) from={tclk} to={tstop}
.meas tran iib  avg i(vib)  from={tclk} to={tstop}
.meas tran ihi  avg i(vhi)  from={tclk} to={tstop}
.meas tran ilo  avg i(vlo)  from={tclk} to={tstop}
.meas tran iclk avg i(vclk) from={tclk} to={tstop}
.meas tran ipd  avg i(vpd)  from={tclk} to={tstop}
.meas tran id   avg i(vdhi) from={tclk} to={tstop}
.meas tran rail avg v(xdut.vdd_g) from={tclk} to={tstop}
.meas tran vout_pd avg v(vout) from={tclk} to={tstop}

* The pins' current counts, so input leakage into the unpowered cells shows.
.meas tran pin_leak_na param='(abs(iclk) + abs(ipd) + abs(id)) * 1e9'
.meas tran idd_pd_ua   param='(-ivdd + iib + abs(ihi) + abs(ilo) + abs(iclk) + abs(ipd) + abs(id)) * 1e6'
.meas tran rail_pd_mv  param='rail * 1e3'
.meas tran vout_pd_mv  param='vout_pd * 1e3'
.end
