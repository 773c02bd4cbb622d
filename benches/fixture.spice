* ==========================================================================
* fixture.spice    bench bias source for the ibias pin
* ==========================================================================

* The pin is fed from a PMOS mirror on its own rail, so it stops
* drawing current as soon as the macro opens its ibias switch.
.subckt bench_ibias out rail
iref   nref 0     {ibias}
xmref  nref nref rail rail sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmout  out  nref rail rail sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
.ends bench_ibias

* Pin driver. In place of a kit buffer (sg13g2_buf_1 on vdrv) each pin is
* fed through rpin from a source that ramps in tpin, or tpin_clk on clk.
* The values are the buffer's slowest of tt, ss_cold and ff_hot into the
* sequencer's input cells, all at ss_cold (benches/unit/pin_driver.sp).
.param rpin     = 2.1k    $ output resistance near vdd, 2,064 Ohm
.param tpin     = 105p    $ 10-90 % rise into d3 (9.4 fF), slowest of pd and d
.param tpin_clk = 35p     $ 10-90 % rise into clk (2.5 fF)
