ONDAC step bench: follower wake-up and small step from an ideal source
* ==========================================================================
* step.sp    follower and bias, wake-up then small step
* ==========================================================================
.include ../ip/ondac.spice
.include fixture.spice

* --------------------------------------------------------------------------
* Timeline
* --------------------------------------------------------------------------
* The enables follow the sequencer after a pd release 3 ns past a rising
* edge: en_bias at release, en_buf at the next edge, pull_dn down one
* period later.
.param tclk   = {1/fclk}
.param t_rel  = 5n
.param t_buf  = {t_rel + tclk - 3n}
.param t_out  = {t_buf + tclk}
.param t_step = 700n
.param tstop  = {t_step + 300n}
.param v_top  = {vref_lo + 63*(vref_hi - vref_lo)/64}
.param v_low  = {v_top - 4*(vref_hi - vref_lo)/64}

* --------------------------------------------------------------------------
* Supplies, bias and enables
* --------------------------------------------------------------------------
vvdd   vdd   0 {vdd}
vdrv   vdrv  0 {vdd}
xib    ibias vdrv bench_ibias

* The sequencer's cells drive the enables in the macro, so they take the
* pins' driver.
ven1   en_bias_s 0 pwl(0 0 {t_rel} 0 {t_rel + tpin} {vdd})
ven2   en_buf_s  0 pwl(0 0 {t_buf} 0 {t_buf + tpin} {vdd})
ven3   pull_dn_s 0 pwl(0 {vdd} {t_out} {vdd} {t_out + tpin} 0)
ren1   en_bias_s en_bias {rpin}
ren2   en_buf_s  en_buf  {rpin}
ren3   pull_dn_s pull_dn {rpin}

* --------------------------------------------------------------------------
* Source, follower and load
* --------------------------------------------------------------------------
* Four LSB below the top code during the wake-up, then a step to it that
* stays small against the slew, so the follower answers with its poles.
vin    vin 0 pwl(0 {v_low} {t_step} {v_low} {t_step + 50p} {v_top})
* Trim pins at code 32, no trim
vtrim  trim_on 0 {vdd}
xota   vin vout vout vbn en_buf pull_dn 0 0 0 0 0 trim_on vdd 0 ondac_ota
xbias  ibias vbn vout en_bias en_buf pull_dn vdd 0 ondac_bias
cload  vout 0 {cload}

.save v(vout) v(vin) v(pull_dn)
.tran 0.1n {tstop} 0 0.2n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
rusage trantime tranpoints traniter
wrdata step.dat v(vout) v(vin) v(pull_dn)
.endc
.end
