# ONDAC

ONDAC is a 6-bit resistor-string voltage DAC with a power-gated unity-gain
buffer on IHP SG13G2 (sg13_lv devices). It sets the reference of a buck
converter's error amplifier and is switched off between set-point updates, so
its main figure is the wake-up time: from power-down release the output must
come within half an LSB (1.6 mV) in under 1 us, and the ready flag must not
rise before it does. The output spans 0.7 V to 0.896875 V in steps of
3.125 mV into 50 fF, from reference taps of 0.7 V and 0.9 V.

## 1 Design

A string of 64 rhigh units (W 1 um, L 1.5 um, folded into 8 rows with a dummy
at each row end) divides the references. It is drawn by a klayout.db script
on the kit's PCells and simulated from its extracted netlist. A PMOS switch
S_top disconnects it in power-down. A binary tree of 126 CMOS transmission
gates selects the tap into the non-inverting input of a 5T follower with an
NMOS pair. The follower's tail is mirrored from the 20 uA bias pin through
switches that open in power-down, when an NMOS also pulls the output to
ground. The output switch is a transmission gate whose NMOS half closes
first, so vout is driven from ground as soon as the pull-down lets go. For
35 to 41 ns after that a one-shot on the bias current adds 10 to 16 uA to
the 8 uA tail, so the wake-up slews about 2.3 times faster, and the loop
settles at the tail it is compensated for. A
sequencer synthesised onto the kit's standard cells enables the bias and
the string when its reset lets go, the buffer at the first clock edge,
releases the pull-down at the second, and raises ready five edges later.
The tree takes the sequencer's code register, not the d pins.

The follower's offset is trimmed by the static pins trim[5:0], offset binary
with 32 as no trim. The block `ondac_trim` draws unit currents of about
32 nA from the mirror's diode node (trim5 high, vout up) or feeds them into
it (trim5 low, vout down), through thick-oxide switches driven by the pins
themselves, so no logic decodes them and at code 32 no trim current flows.
Its reference takes 1 uA from the tail bias when awake and nothing in
power-down.

The sequencer runs on a gated rail behind the hand-written power gate
`ondac_pgate`. In power-down its PMOS header is off and an NMOS holds the
rail at ground, so the sequencer's cells draw only the header's leakage.
At pd release the rail is up within about 1 ns. A rail sensor then sets a
latch, and the sequencer's reset lets go about 1 ns later (2.0 to 3.0 ns
after pd falls over the corners). The latch is cleared only by pd, so a dip
of the rail never resets the sequencer. Gates on vdd drive the enables
again, hold pull_dn high, and clamp the code and ready low while the
sequencer is in reset. clk goes straight to the sequencer, whose first cell
is the OR of clk and its reset.

```
 vref_hi --[1k]--+                        d[5:0]
                 S_top (PMOS)               |
                 |  ondac_string            v
                 |  64 x rhigh   t1..t63  ondac_seq (code register) --> code[5:0]
                 |  8 folded rows ======> ondac_tree  vsel    ondac_ota
                 |                        126 TGs  =======> (+)          +--> vout
 vref_lo --[1k]--+-- t0                                     (-) <--------+   50 fF
                                                             | vbn       |
 ibias ----> ondac_bias (M6 diode, switches, clamps) --------+-----------+ pull-down
 pd -------> ondac_pgate (header, rail latch, reset, isolation) --> en_bias, en_str, en_buf, pull_dn
 clk, d ---> ondac_seq on vdd_g -------^                             ready --> pin
```

The technique that sets the design apart is the sizing of the follower
against its headroom window at every corner. At 1.14 V and an input of
0.897 V the published 5T sizing (Sizing for Basic 5T-OTA) leaves M1 without
drain-source voltage. Here the PMOS mirror runs in deep weak inversion
(gm/ID of 23 to 38 in the sizing script's tables) to keep VSG3 low, and
`sizing/size.py` prints, from gm/ID tables that `sizing/lut.py` sweeps in
ngspice, both top margins and the bottom margin with the 3 sigma offset, the
gain, the endpoint INL of the follower error, the pole ratios and the wake-up
budget at every corner and crossing. The lengths were then chosen again for
the gain error. The published sizing's A0 of 34.8 dB is out of reach here,
because M2's drain is its own gate in the follower, and A0 rose from 24.3 to
26.6 dB at the worst corner or crossing (sizing script on the kit's gm/ID
tables, a model of the devices and not a circuit run). `doc/sizing.rst` tabulates what
changed from the published sizing and why, and `doc/datasheet.rst` is the
datasheet.

## 2 Pins

The macro has the pins below. Digital pins are 1.2 V CMOS on vdd.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.14 V to 1.26 V, -40 C to 105 C |
| vref_lo, vref_hi | input | 0.7 V and 0.9 V reference taps, each through 1 kOhm |
| ibias | input | 20 uA into the pin, from a source whose compliance is no higher than vdd; the pin's switch opens in power-down |
| d[5:0] | input | code, asynchronous to clk (timing below) |
| trim[5:0] | input | follower offset trim, offset binary, 32 = no trim; static at rail levels before pd falls, changed only in power-down (a change while awake moves vout and leaves ready high) |
| pd | input | 1 = power-down, asynchronous; held at 1 while vdd ramps; pulses of at least one clock period |
| clk | input | 32 MHz; it may stop at either level; in power-down it reaches one gate of the unpowered sequencer only |
| vout | output | 0.7 V + code x 3.125 mV into 50 fF; 0 V in power-down |
| ready | output | 1 = vout settled; 0 in power-down |

The d pins need no set-up time. A change of d drops ready at once. The
sequencer samples d in the low phase after the next rising edge of clk, and
the code register loads it only after a rising edge that finds d still equal
to that sample, that is after d has been stable for a whole period. A pulse
of d shorter than a period therefore never reaches vout. It drops ready for
its width, or, if it spans a rising edge of clk, until the confirm and count
of a code change have run. After the load, ready rises at the falling edge
of clk that follows the fifth rising edge. A code change therefore reaches the tree
two and a half to three and a half periods after it, and ready comes 7.5 to
8.5 periods after it. At pd release the power gate holds the sequencer in
reset for 2.0 to 3.0 ns while its rail comes up, and the edges below count
from the first rising edge after that. From the reset's release the
register follows d until the first rising edge, en_buf rises at the first
edge, the pull-down lets go at the second, and ready rises at the falling
edge after the seventh. If the reset lets go 0.2 to 1.5 ns before an edge,
the register can miss d at that edge and hold 0 until d is loaded after a
confirm, as for a code change, and ready rises one or two periods later.

The count of five edges is the same after a load and after the pull-down's
release. After the code bench's two code changes ready leads settling by
111.4 ns and 112.7 ns, but after a wake-up of a die trimmed to an end of its
range it leads by only 17.4 ns at ss_cold (wake bench, section 3), so the
count cannot lose an edge. The code bench's figures come from `signoff sim
signoff/ondac.toml code --corner tt` at 124fc0a (schematic blocks with the
extracted string). Its least lead, 10.6 ns, is that of its 10 ns pulse to
code 63, which spans no rising edge: vout stays in its band, and ready comes
back when the pulse ends.

## 3 Results

The figures below come from `signoff run signoff/ondac.toml` in the CI run
of this design at commit 02d7f50 (`.ci/run` on a fresh clone with an empty
HOME); the runs at 13363bd and 25c2096 gave the same worst figures, with the trim pins at code 32 for every row but the trim's own. The transistor figures are from the kit's devices with the string's
extracted layout and the schematic netlists of the other blocks, with
estimated wire loads, so the sign-off labels them "schematic". Every bench
drives d, pd and clk through 2.1 kOhm from ramps of a kit buffer's edge
(benches/unit/pin_driver.sp). The worst value over the corners that each row
names is given with its corner. The datasheet (`doc/datasheet.rst`) gives
every row at every corner from the same run.

| row | bench | source | limit | worst | where |
|---|---|---|---|---|---|
| wake-up from pd release at codes 63 and 32 | top | schematic, extracted string | at most 1000 ns | 270.2 ns | ss_hot |
| ready lead over settling | top | schematic, extracted string | at least 0 ns | 55.1 ns | ss_hot |
| whole-circuit error at the checkpoints | top | schematic, extracted string | at most 30 mV | 11.0 mV (4.9 mV at tt) | ff_hot |
| vout held from pd release to the pull-down's release (own row) | top | schematic, extracted string | at most 50 mV | 5.4 mV | ff_hot |
| lowest vout after the pull-down's release (own row) | top | schematic, extracted string | at least -20 mV | -7.7 mV | ss_cold |
| time from the pull-down's release until vout passes 50 mV (own row) | top | schematic, extracted string | at most 10 ns | 4.9 ns | ss_cold |
| INL, endpoint fit | inl | schematic, extracted string | at most 1 LSB | 0.123 LSB | ss_hot |
| smallest step | inl | schematic, extracted string | at least 0 LSB | 0.937 LSB | ss_hot |
| DNL under mismatch, 30 samples | inl | schematic, extracted string | at most 0.5 LSB | 0.198 LSB | ss_hot |
| mid-code error with 3 sigma, 30 samples | inl | schematic, extracted string | within 30 mV | 11.0 mV | ff_hot |
| phase margin through string and tree | stab | schematic, extracted string | at least 60 deg | 80.2 deg | ss_cold |
| active supply current | power | schematic, extracted string | at most 50 uA | 30.5 uA | tt |
| power-down supply current | power | schematic, extracted string | at most 1 uA | 0.218 uA | ff_hot |
| power-down current with the pins, 30 samples (own row) | pdown | schematic, extracted string | at most 0.5 uA | 0.238 uA | ff_hot |
| reference current in power-down (own row) | power | schematic, extracted string | at most 0.1 uA | 0.006 uA | ff_hot |
| gated rail when the sequencer's reset lets go (own row) | pgate | schematic, extracted string | at least 90 % | 99.3 % | ss_cold |
| vout move while ready is high (own row) | code | schematic, extracted string | at most 1.6 mV | 0.027 mV | tt |
| ready lead after each code change (own row); the worst is the window of a 10 ns pulse that vout does not follow | code | schematic, extracted string | at least 0 ns | 10.6 ns | tt |
| model wake-up against the transistors | model | model against schematic, extracted string | at most 15 % | 9.5 % | ss_hot |
| follower slew (own row) | step | schematic follower and bias | at least 20 V/us | 27.9 V/us | ss_cold |
| follower pole after the slew (own row) | step | schematic follower and bias | at most 20 ns | 16.5 ns | ss_hot |
| sequencer bench failures | seq | logic, RTL and gate netlist | 0 | 0 |  |
| unknown outputs after reset | seq | logic, RTL and gate netlist | 0 | 0 |  |
| routing and DRC violations of the sequencer | flow | routed sequencer layout | 0 | 0 |  |
| setup slack, slow and fast, 5 % derate | flow | routed sequencer layout | at least 0 ns | 13.15 ns |  |
| hold slack, slow and fast, 5 % derate | flow | routed sequencer layout | at least 0 ns | 0.201 ns |  |
| trim step, each of the 63 steps, nominal devices (own row) | trim_sweep | schematic, extracted string | 0.1 to 0.4 LSB | 0.160 to 0.299 LSB | ss_cold, ff_hot |
| residual at code 32 after the trim search, 30 samples (own row) | trim | schematic, extracted string | at most 0.25 LSB | 0.158 LSB | ff_hot |
| trim codes to spare at either end, 30 samples (own row) | trim | schematic, extracted string | at least 2 | 16 | ss_cold |
| ready lead with the trim at code 0 or 63 (own row) | wake | schematic, extracted string | at least 0 ns | 17.4 ns | ss_cold |
| stretch: wake-up within 300 ns | top | schematic, extracted string | at most 300 ns | 270.2 ns | ss_hot |
| stretch: output noise, 1 kHz to 100 MHz, from .noise | noise | schematic, extracted string | at most 600 uVrms | 272.2 uVrms | tt |
| stretch: drift of a die trimmed at 27 C and 1.2 V, 30 samples (own row) | trim | schematic, extracted string | at most 2 LSB | 1.56 LSB | ff_hot |

The run ended `SIGNOFF PASS ondac`: every row passed at every corner it
names, and the five planted faults of the macro (the tree on the code pins,
a tail unit of the follower left out, a sequencer whose change comparator
leaves out the LSB, the reset released with pd, and the trim's bits 3 and 4
swapped) were each caught. The pgate deck marks the time steps from 0.3 ns
after the release, because the faulted deck had stopped on 'timestep too
small' at ss_hot during the rail's rise in the CI run at 1f51f53. The
drawn string is signed off on its own (`signoff/ondac_string.toml`, DRC,
LVS and its rows on the extracted layout) and ended `SIGNOFF PASS
ondac_string`.

The power gate brought the power-down current at ff_hot from 0.979 uA to
0.218 uA on nominal devices, and to 0.213 to 0.238 uA on 30 mismatch
samples. The sequencer's rail sits at vss in power-down, and the header's
leakage and the always-on gates draw 53 nA together (pd_blocks bench,
datasheet section 5). The rail is at 90 % of vdd 1.0 to 1.6 ns after pd
falls, and the reset lets go 2.0 to 3.0 ns after it (pgate bench,
`signoff sim` at the five corners, schematic blocks with the extracted
string). In two of the top bench's four wake-ups the reset lets go about
1.05 ns and 0.3 ns before a clock edge. Where the register misses d at that
edge and loads it after a confirm (section 2), ready rises two periods after
the count of seven from that edge. The count alone ends 6.5 periods after
the edge, 205 to 207 ns after pd release, and the wake-up row is 268 to
270 ns at every corner. That
is within 10 % of the 300 ns stretch limit, so the wake-up was run on 30
mismatch samples at ss_hot outside CI on the present design. The top bench
(`signoff sim signoff/ondac.toml top --corner ss_hot --samples 30`) ran
through on 13 of the 30 samples, and 17 stopped on 'timestep too small' at
vref_hi at times spread over the run, so that run gave no figures. The
wake bench, one wake-up at code 63 with the release 3 ns after a rising
edge (`signoff sim signoff/ondac.toml wake --corner ss_hot --samples 30
--at trim=32`), ran on all 30: the wake-up was 231.93 to 231.96 ns and
ready led settling by 74.4 to 81.4 ns. The wake-up time is a count of
clock periods, which mismatch does not move, and the top bench's 270.2 ns
comes from a release 1.05 ns before an edge, which adds two periods.
The follower's tail is boosted by 10 to 16 uA for 35 to 41 ns after the
pull-down's release, which raised its wake-up slew from 12.1 to 27.9 V/us at
ss_hot, and the loop then settles at its 8 uA tail. The tail's step at the
end of the boost kicks vsel through the input pair. The follower and bias
alone rise up to 34 mV past their level (ff_hot; step deck run alone at the
five corners). The whole macro rises further: 45.7 mV past its final level
in a wake-up at code 63 at ff_hot (`signoff sim signoff/ondac.toml wake
--corner ff_hot --at trim=32`) and 46.7 mV in the code bench's wake-up at
code 21 at tt, each the peak after the pull-down's release less the mean of
the window's last 50 ns, from the runs at 124fc0a (schematic blocks with the
extracted string). vout settles again 85.8 ns and 78.1 ns before ready in
those runs, and the top bench's settling times, which count the overshoot,
lead ready by 55.1 ns or more at every corner. A shorter boost removed the
overshoot and settled faster, but the model then missed the transistors'
wake-up by up to 35 % (note on the follower's slew, section 4.4, and review
finding B1).

The offset trim adds about 1 uA to the active current at code 32, and
changes the other locked figures by less than 0.5 ns, 0.03 deg, 0.4 nA and
4 uV (datasheet, section 8). A die trimmed to either end of the range
still settles at least 17 ns before ready (wake bench at ss_cold and
ss_hot).

The final CI run, at e4061ed, took 27 min 41 s on 8 cores with 179 CPU
minutes (10,660 s user and 94 s system, `.ci/run` under `/usr/bin/time`
on a fresh clone with an empty HOME), over its budget of 25 minutes. The
spec check took 1,340 s and the planted faults 282 s. The top bench's
transient took 321 to 347 s a corner (ngspice `rusage`, 41,433 to 43,485
iterations), and its whole deck, with the delay's own run and both
operating points, 336 to 362 s (the run folder's file times), over its 4
minutes at every corner. The runs at 02d7f50, 13363bd and 25c2096, whose
decks and netlists differ from these in comments only, gave the same
figures and top-bench iterations in 23 min 28 s (159 CPU minutes), 25 min
15 s (170) and 27 min 4 s (181), with the top bench's transient at 226 to
238 s, 246 to 263 s and 261 to 280 s, so the time of an iteration on this
machine varied by up to 54 % from run to run. Both budgets are listed in `signoff/pending`. The inl sweep still falls back to gmin stepping at most
code changes of a mismatch sample, because of the trim's devices on mir
(doc/notes/offset-trim.md, section 6). The follower's A0 is 27.0 to 29.9 dB over the locked
corners (`signoff sim` of the stab bench at 1 kHz on the follower of
b557092), short of the published sizing's 34.8 dB, because M2's drain is
its own gate in the follower (doc/notes/follower-gain.md).

## 4 Use

The two commands below do all the set-up on a fresh machine.

| command | what it does |
|---|---|
| `make` | builds the sequencer netlist and the string layout, and runs the main job, the whole macro's wake-up at tt on transistors |
| `make test` | builds everything, runs pytest, the kit-rule script and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

Other targets are listed below.

| target | what it does |
|---|---|
| `make sizing` | lookup tables and the sizing table |
| `make layout` | writes `build/gds/ondac_string.gds` |
| `make kit-rules` | the project's own measure of two kit rules on the drawn string |
| `make crossings` | block benches and the shortest whole-circuit wake-up at the crossings of the ranges, outside CI; results in `doc/crossings.rst` |
| `make steps` | the settling time of every code-to-code step through the model, outside CI; results in `doc/model_steps.rst` |
| `make flow` | the sequencer through the kit's stock ORFS flow, as the flow bench runs it |
| `make datasheet` | the datasheet's tables and plots from the last `signoff run signoff/ondac.toml`, after `make test` |

The project needs these tools on the PATH: `signoff` (the project's sign-off
command), ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Yosys with
read_slang, Icarus Verilog 13, OpenROAD with the ORFS flow under
`FLOW_HOME`, KLayout's Python module in `PYTHON_EXE`, GNU make and Python 3
with numpy, matplotlib and pytest (installed by `make`). The flow's own
`make lvs` is not used, because it fails as installed. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failed item is on the list of open items in `signoff/pending`.

## 5 Repository

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top level `ondac.spice`; `generate.py` types out the regular string and tree netlists |
| `rtl/` | the sequencer in SystemVerilog, its Yosys script, the SPICE netlist writer, the real-number model and the logic model of the power gate |
| `flow/` | the script, constraints and settings that run the sequencer through ORFS and time it |
| `layout/` | the string's klayout.db script, its plot, and the kit-rule script |
| `benches/` | ngspice decks named after the figures that the sign-off reads, the pin driver's values in `fixture.spice`, `measure.py` for settling and linearity, the model bench and the sequencer's Icarus benches |
| `sizing/` | gm/ID sweeps and the sizing script |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | pytest of the sizing tables, the measurements, the sequencer, the layout and the kit rules; planted faults in `tests/faults/` |
| `doc/` | datasheet and its generator, sizing record, design review findings, crossing runs, code-step record, plots and notes on design failures |
