ONDAC top bench: wake-up, code steps and power-down of the whole macro
* ==========================================================================
* top.sp    whole macro wake-up, code steps and power-down
* ==========================================================================
.include ../ip/ondac.spice
.include fixture.spice

* --------------------------------------------------------------------------
* Timeline
* --------------------------------------------------------------------------
* Wake-ups at code 63 and code 32, each letting the clock in just after
* and just before a rising clock edge, then code steps 0, 21, 42, 63 while
* awake, then pd. The clock reaches the sequencer only when the power gate
* releases its reset, trail after pd falls, so each release comes trail
* earlier. The control block measures trail at the corner first. A release
* 0.2 to 1.5 ns before an edge leaves the sample latch too short a low
* phase to take d before that edge, so the register can miss d there and
* load it only after a confirm, as for a code change, and ready comes one
* or two periods later. The two early releases sit about 1.05 ns and 0.3 ns
* before their edges at mid-rail.
.param tclk  = {1/fclk}
.param trail = 2n
.param tw1 = {2*tclk + 3n - trail}       tp1 = {tw1 + 770n}
.param tw2 = {29*tclk - 1.2n - trail}    tp2 = {tw2 + 400n}
.param tc0 = {tp2 + 50n}
.param tw3 = {45*tclk + 3n - trail}      tp3 = {tw3 + 400n}
.param tw4 = {60*tclk - 0.45n - trail}
.param tc1 = {tw4 + 400n}     tc2 = {tc1 + 400n}
.param tc3 = {tc2 + 400n}     tc4 = {tc3 + 400n}
.param tp4 = {tc4 + 400n}     tstop = {tp4 + 60n}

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
* buffer's output does (fixture.spice). Kit buffers in their place cost
* 12 to 15 % more iterations.
vclk   clk_s 0 pulse(0 {vdd} 0 {tpin_clk} {tpin_clk} {tclk/2 - tpin_clk} {tclk})
vpd    pd_s  0 pwl(0 {vdd} {tw1} {vdd} {tw1+tpin} 0
+                  {tw1+1.7n} 0 {tw1+1.9n} 0 {tw1+2.1n} 0 {tw1+2.3n} 0 {tw1+2.5n} 0 {tw1+2.7n} 0 {tw1+2.9n} 0 {tw1+3.1n} 0
+                  {tp1} 0 {tp1+tpin} {vdd}
+                  {tw2} {vdd} {tw2+tpin} 0 {tw2+trail-0.1n} 0 {tp2} 0 {tp2+tpin} {vdd}
+                  {tw3} {vdd} {tw3+tpin} 0 {tw3+trail-0.1n} 0 {tp3} 0 {tp3+tpin} {vdd}
+                  {tw4} {vdd} {tw4+tpin} 0 {tw4+trail-0.1n} 0 {tp4} 0 {tp4+tpin} {vdd})
* codes 63, 32 (in pd), 0, 21, 42, 63
vd0    d0_s  0 pwl(0 {vdd} {tc0} {vdd} {tc0+tpin} 0 {tc2} 0 {tc2+tpin} {vdd}
+                  {tc3} {vdd} {tc3+tpin} 0 {tc4} 0 {tc4+tpin} {vdd})
vd1    d1_s  0 pwl(0 {vdd} {tc0} {vdd} {tc0+tpin} 0 {tc3} 0 {tc3+tpin} {vdd})
vd2    d2_s  0 pwl(0 {vdd} {tc0} {vdd} {tc0+tpin} 0 {tc2} 0 {tc2+tpin} {vdd}
+                  {tc3} {vdd} {tc3+tpin} 0 {tc4} 0 {tc4+tpin} {vdd})
vd3    d3_s  0 pwl(0 {vdd} {tc0} {vdd} {tc0+tpin} 0 {tc3} 0 {tc3+tpin} {vdd})
vd4    d4_s  0 pwl(0 {vdd} {tc0} {vdd} {tc0+tpin} 0 {tc2} 0 {tc2+tpin} {vdd}
+                  {tc3} {vdd} {tc3+tpin} 0 {tc4} 0 {tc4+tpin} {vdd})
vd5    d5_s  0 pwl(0 {vdd} {tc1} {vdd} {tc1+tpin} 0 {tc3} 0 {tc3+tpin} {vdd})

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
* 0.1 to 1.6 ns after each rising clock edge while the sequencer counts,
* where its cells switch: eleven edges from each reset release and ten
* from each code change, up to a period after ready. The pd source has one
* 0.1 ns before each reset release, and every 0.2 ns from 1.7 to 3.1 ns
* after the first, which the delay's own run crosses before it knows the
* delay. Every stop seen came up to 1.2 ns after a rising edge or at a
* release; without the marks the run stopped at three of five corners
* (doc/notes/top-run-time.md, sections 9 and 10).
* ts is the first rising edge marked and nedge the number of edges marked.
.subckt marks ts=0 nedge=2
vmark1 mark1 0 pulse(0 1 {ts+0.1n} 0.1n 0.15n 0.1n {tclk} {nedge})
rmark1 mark1 0 1k
vmark2 mark2 0 pulse(0 1 {ts+0.6n} 0.3n 0.4n 0.3n {tclk} {nedge})
rmark2 mark2 0 1k
.ends marks
xmw1 marks ts={2*tclk}    nedge=11
xmw2 marks ts={29*tclk}   nedge=11
xmw3 marks ts={45*tclk}   nedge=11
xmw4 marks ts={60*tclk}   nedge=11
xmc1 marks ts={ceil(tc1/tclk)*tclk} nedge=10
xmc2 marks ts={ceil(tc2/tclk)*tclk} nedge=10
xmc3 marks ts={ceil(tc3/tclk)*tclk} nedge=10
xmc4 marks ts={ceil(tc4/tclk)*tclk} nedge=10

* --------------------------------------------------------------------------
* Macro and its loads
* --------------------------------------------------------------------------
* Trim pins at code 32, no trim
vtrim  trim_on 0 {vdd}
xdut   vref_hi vref_lo ibias d0 d1 d2 d3 d4 d5 0 0 0 0 0 trim_on pd clk vout ready vdd 0 ondac
cload  vout 0 {cload}
xbrdy  ready_out ready vdrv 0 sg13g2_buf_1

.save v(vout) v(ready) v(pd) v(xdut.pull_dn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ v(vdd) v(xdut.seq_pd)
* Fast pin ramps put a breakpoint where the input cells switch, and
* with them the run holds at every corner with reltol 1e-3 and the default
* trtol, at a quarter of the time points of reltol 1e-4 and trtol 1.
.option klu reltol=1e-3 trtol=7 rshunt=1e13
.tran 1n {tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* Rail-up delay: pd release to the sequencer's reset release. This run
* stops as the reset begins to fall, before the sequencer and the enables
* switch, since only its delay is needed. The delay is taken to the reset's
* crossing of 0.95 V, 0.1 to 0.2 ns before it reaches mid-rail, so each
* release lands that much later than the timeline names.
stop when v(xdut.seq_pd) < 0.9
tran 1n 90n
let half = v(vdd)[0] / 2
meas tran t_pd    when v(pd)=$&half fall=1
meas tran t_reset when v(xdut.seq_pd)=0.95 fall=1
let delay = t_reset - t_pd
let delay_ns = delay * 1e9
echo "rail_delay_ns = $&delay_ns"
delete all
alterparam trail = $&delay
reset

run
rusage trantime tranpoints traniter tranaccept tranrejected
wrdata top.dat v(vout) v(ready) v(pd) v(xdut.pull_dn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
