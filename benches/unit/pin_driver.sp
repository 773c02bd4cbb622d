ONDAC pin driver: a kit buffer as seen from the macro's digital pins
* ==========================================================================
* pin_driver.sp    kit buffer edges and resistance at the pins
* ==========================================================================

* Each pin of the sequencer is driven by sg13g2_buf_1 on its own rail from
* a 50 ps ramp. The deck prints each pin's load (charge over the swing,
* c_PIN_ff), the 10-90 % edges at the pin (PIN_rise_ps, PIN_fall_ps) and
* the buffer's output resistance near each rail (secant from the rail to
* 50 mV off it, r_high_ohm, r_low_ohm). The loads are the sequencer's own
* input cells, so the figures follow them when those cells change. Run:
*   signoff sim benches/unit/pin_driver.toml pin_driver --corner CORNER

* --------------------------------------------------------------------------
* Timeline
* --------------------------------------------------------------------------
* Awake from 2 ns, one clock pulse, every code bit up and down, then pd.
.param ramp  = 50p
.param t_wk  = 2n
.param t_ck1 = 6n     t_ck0 = 10n
.param t_d1  = 14n    t_d0  = 18n
.param t_pd  = 22n    tstop = 26n
.param lead  = 0.5n   span  = 3n
.param v10   = {0.1*vdd}    v90 = {0.9*vdd}

* --------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vdrv   vdrv 0 {vdd}

* --------------------------------------------------------------------------
* Sources, buffers and current sense
* --------------------------------------------------------------------------
vclk   clk_s 0 pwl(0 0 {t_ck1} 0 {t_ck1+ramp} {vdd} {t_ck0} {vdd} {t_ck0+ramp} 0)
vpd    pd_s  0 pwl(0 {vdd} {t_wk} {vdd} {t_wk+ramp} 0 {t_pd} 0 {t_pd+ramp} {vdd})
vcode  d_s   0 pwl(0 0 {t_d1} 0 {t_d1+ramp} {vdd} {t_d0} {vdd} {t_d0+ramp} 0)

xbclk  clk_b clk_s vdrv 0 sg13g2_buf_1
xbpd   pd_b  pd_s  vdrv 0 sg13g2_buf_1
xbd0   d0_b  d_s   vdrv 0 sg13g2_buf_1
xbd1   d1_b  d_s   vdrv 0 sg13g2_buf_1
xbd2   d2_b  d_s   vdrv 0 sg13g2_buf_1
xbd3   d3_b  d_s   vdrv 0 sg13g2_buf_1
xbd4   d4_b  d_s   vdrv 0 sg13g2_buf_1
xbd5   d5_b  d_s   vdrv 0 sg13g2_buf_1

vmclk  clk_b clk 0
vmpd   pd_b  pd  0
vmd0   d0_b  d0  0
vmd1   d1_b  d1  0
vmd2   d2_b  d2  0
vmd3   d3_b  d3  0
vmd4   d4_b  d4  0
vmd5   d5_b  d5  0

* --------------------------------------------------------------------------
* Sequencer as the load
* --------------------------------------------------------------------------
xseq   clk pd d0 d1 d2 d3 d4 d5 c0 c1 c2 c3 c4 c5
+ en_bias en_str en_buf pull_dn ready vdd 0 ondac_seq

* --------------------------------------------------------------------------
* Output resistance, output forced 50 mV off each rail
* --------------------------------------------------------------------------
vin_h  in_h  0 {vdd}
vin_l  in_l  0 0
xbh    out_h in_h vdrv 0 sg13g2_buf_1
xbl    out_l in_l vdrv 0 sg13g2_buf_1
vfh    out_h 0 {vdd - 50m}
vfl    out_l 0 50m

.save v(clk) v(pd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ i(vmclk) i(vmpd) i(vmd0) i(vmd1) i(vmd2) i(vmd3) i(vmd4) i(vmd5) i(vfh) i(vfl)
* KLU: without it the operating point fails at ss_cold
.option klu
.tran 5p {tstop}

* --------------------------------------------------------------------------
* Pin loads, charge over both swings
* --------------------------------------------------------------------------
.meas tran q_clk_r integ i(vmclk) from={t_ck1-lead} to={t_ck1+span}
.meas tran q_clk_f integ i(vmclk) from={t_ck0-lead} to={t_ck0+span}
.meas tran q_pd_f  integ i(vmpd)  from={t_wk-lead}  to={t_wk+span}
.meas tran q_pd_r  integ i(vmpd)  from={t_pd-lead}  to={t_pd+span}
.meas tran q_d0_r  integ i(vmd0)  from={t_d1-lead}  to={t_d1+span}
.meas tran q_d0_f  integ i(vmd0)  from={t_d0-lead}  to={t_d0+span}
.meas tran q_d1_r  integ i(vmd1)  from={t_d1-lead}  to={t_d1+span}
.meas tran q_d1_f  integ i(vmd1)  from={t_d0-lead}  to={t_d0+span}
.meas tran q_d2_r  integ i(vmd2)  from={t_d1-lead}  to={t_d1+span}
.meas tran q_d2_f  integ i(vmd2)  from={t_d0-lead}  to={t_d0+span}
.meas tran q_d3_r  integ i(vmd3)  from={t_d1-lead}  to={t_d1+span}
.meas tran q_d3_f  integ i(vmd3)  from={t_d0-lead}  to={t_d0+span}
.meas tran q_d4_r  integ i(vmd4)  from={t_d1-lead}  to={t_d1+span}
.meas tran q_d4_f  integ i(vmd4)  from={t_d0-lead}  to={t_d0+span}
.meas tran q_d5_r  integ i(vmd5)  from={t_d1-lead}  to={t_d1+span}
.meas tran q_d5_f  integ i(vmd5)  from={t_d0-lead}  to={t_d0+span}

.meas tran c_clk_ff param='(q_clk_r - q_clk_f) / (2*vdd) * 1e15'
.meas tran c_pd_ff  param='(q_pd_r - q_pd_f) / (2*vdd) * 1e15'
.meas tran c_d0_ff  param='(q_d0_r - q_d0_f) / (2*vdd) * 1e15'
.meas tran c_d1_ff  param='(q_d1_r - q_d1_f) / (2*vdd) * 1e15'
.meas tran c_d2_ff  param='(q_d2_r - q_d2_f) / (2*vdd) * 1e15'
.meas tran c_d3_ff  param='(q_d3_r - q_d3_f) / (2*vdd) * 1e15'
.meas tran c_d4_ff  param='(q_d4_r - q_d4_f) / (2*vdd) * 1e15'
.meas tran c_d5_ff  param='(q_d5_r - q_d5_f) / (2*vdd) * 1e15'

* --------------------------------------------------------------------------
* Edges at the pins, 10 to 90 %
* --------------------------------------------------------------------------
.meas tran t_clk_r trig v(clk) val={v10} rise=1 targ v(clk) val={v90} rise=1
.meas tran t_clk_f trig v(clk) val={v90} fall=1 targ v(clk) val={v10} fall=1
.meas tran t_pd_r  trig v(pd)  val={v10} rise=1 targ v(pd)  val={v90} rise=1
.meas tran t_pd_f  trig v(pd)  val={v90} fall=1 targ v(pd)  val={v10} fall=1
.meas tran t_d0_r  trig v(d0)  val={v10} rise=1 targ v(d0)  val={v90} rise=1
.meas tran t_d0_f  trig v(d0)  val={v90} fall=1 targ v(d0)  val={v10} fall=1
.meas tran t_d1_r  trig v(d1)  val={v10} rise=1 targ v(d1)  val={v90} rise=1
.meas tran t_d1_f  trig v(d1)  val={v90} fall=1 targ v(d1)  val={v10} fall=1
.meas tran t_d2_r  trig v(d2)  val={v10} rise=1 targ v(d2)  val={v90} rise=1
.meas tran t_d2_f  trig v(d2)  val={v90} fall=1 targ v(d2)  val={v10} fall=1
.meas tran t_d3_r  trig v(d3)  val={v10} rise=1 targ v(d3)  val={v90} rise=1
.meas tran t_d3_f  trig v(d3)  val={v90} fall=1 targ v(d3)  val={v10} fall=1
.meas tran t_d4_r  trig v(d4)  val={v10} rise=1 targ v(d4)  val={v90} rise=1
.meas tran t_d4_f  trig v(d4)  val={v90} fall=1 targ v(d4)  val={v10} fall=1
.meas tran t_d5_r  trig v(d5)  val={v10} rise=1 targ v(d5)  val={v90} rise=1
.meas tran t_d5_f  trig v(d5)  val={v90} fall=1 targ v(d5)  val={v10} fall=1

.meas tran clk_rise_ps param='t_clk_r * 1e12'
.meas tran clk_fall_ps param='t_clk_f * 1e12'
.meas tran pd_rise_ps  param='t_pd_r * 1e12'
.meas tran pd_fall_ps  param='t_pd_f * 1e12'
.meas tran d0_rise_ps  param='t_d0_r * 1e12'
.meas tran d0_fall_ps  param='t_d0_f * 1e12'
.meas tran d1_rise_ps  param='t_d1_r * 1e12'
.meas tran d1_fall_ps  param='t_d1_f * 1e12'
.meas tran d2_rise_ps  param='t_d2_r * 1e12'
.meas tran d2_fall_ps  param='t_d2_f * 1e12'
.meas tran d3_rise_ps  param='t_d3_r * 1e12'
.meas tran d3_fall_ps  param='t_d3_f * 1e12'
.meas tran d4_rise_ps  param='t_d4_r * 1e12'
.meas tran d4_fall_ps  param='t_d4_f * 1e12'
.meas tran d5_rise_ps  param='t_d5_r * 1e12'
.meas tran d5_fall_ps  param='t_d5_f * 1e12'

* --------------------------------------------------------------------------
* Output resistance near each rail
* --------------------------------------------------------------------------
.meas tran i_high find i(vfh) at={tstop - 1n}
.meas tran i_low  find i(vfl) at={tstop - 1n}
.meas tran r_high_ohm param='50m / abs(i_high)'
.meas tran r_low_ohm  param='50m / abs(i_low)'
.end
