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
