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
ground. A sequencer synthesised onto the kit's standard cells enables the
bias and the string at once when pd falls, the buffer at the first clock
edge, releases the pull-down at the second, and raises ready five edges
later. The tree takes the sequencer's code register, not the d pins.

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
 clk, pd --> ondac_seq --> en_bias, en_str, en_buf, pull_dn ;  ready --> pin
```

The technique that sets the design apart is the sizing of the follower
against its headroom window at every corner. At 1.14 V and an input of
0.897 V the published 5T sizing (Sizing for Basic 5T-OTA) leaves M1 without
drain-source voltage. Here the PMOS mirror runs in deep weak inversion
(gm/ID of 23 to 38 in the sizing script's tables) to keep VSG3 low, and
`sizing/size.py` prints, from gm/ID tables that `sizing/lut.py` sweeps in
ngspice, both top margins and the bottom margin with the 3 sigma offset, the
gain, the endpoint INL of the follower error, the pole ratios and the wake-up
budget at every corner and crossing. `doc/sizing.rst` tabulates what changed
from the published sizing and why.

## 2 Pins

The macro has the pins below. Digital pins are 1.2 V CMOS on vdd.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.14 V to 1.26 V, -40 C to 105 C |
| vref_lo, vref_hi | input | 0.7 V and 0.9 V reference taps, each through 1 kOhm |
| ibias | input | 20 uA into the pin; the pin's switch opens in power-down |
| d[5:0] | input | code, asynchronous to clk (timing below) |
| pd | input | 1 = power-down, asynchronous; held at 1 while vdd ramps; pulses of at least one clock period |
| clk | input | 32 MHz; it may stop at either level; in power-down it reaches one gate only |
| vout | output | 0.7 V + code x 3.125 mV into 50 fF; 0 V in power-down |
| ready | output | 1 = vout settled; 0 in power-down |

The d pins need no set-up time. A change of d drops ready at once. The
sequencer samples d in the low phase after the next rising edge of clk, and
the code register loads it only after a rising edge that finds d still equal
to that sample, that is after d has been stable for a whole period. A pulse
of d shorter than a period therefore never reaches vout, though it drops
ready for its width. After the load, ready rises at the falling edge of clk
that follows the fifth rising edge. A code change therefore reaches the tree
two and a half to three and a half periods after it, and ready comes 7.5 to
8.5 periods after it. At pd release the register follows d until the first rising edge,
en_buf rises at the first edge, the pull-down lets go at the second, and
ready rises at the falling edge after the seventh.

## 3 Results

The figures below come from `signoff run signoff/ondac.toml` in a CI run of
this design at commit 21e80ea (`.ci/run` on a fresh clone, 20.6 minutes on 8
cores). The runs at f64d170, e411505 and 903b334, with the same netlists and
benches, gave the same figures.
Every figure is from the kit's transistors with the string's extracted layout
and the schematic netlists of the other blocks, with estimated wire loads, so
the sign-off labels them "schematic". The worst value over the five locked
corners is given with the corner where it occurs.

| row | bench | limit | worst | where |
|---|---|---|---|---|
| wake-up from pd release at codes 63 and 32 | top | at most 1000 ns | 231.9 ns | ss_hot |
| ready lead over settling | top | at least 0 ns | 78.5 ns | ss_hot |
| whole-circuit error at the checkpoints | top | at most 30 mV | 17.0 mV (8.1 mV at tt) | ff_hot |
| vout held from pd release to the pull-down's release (own row) | top | at most 50 mV | 33.0 mV | ff_hot |
| INL, endpoint fit | inl | at most 1 LSB | 0.128 LSB | ss_hot |
| smallest step | inl | at least 0 LSB | 0.927 LSB | ss_hot |
| DNL under mismatch, 30 samples | inl | at most 0.5 LSB | 0.197 LSB | ss_cold |
| mid-code error with 3 sigma, 30 samples | inl | within 30 mV | 16.5 mV | ff_hot |
| phase margin through string and tree | stab | at least 60 deg | 79.7 deg | fs_cold |
| active supply current | power | at most 50 uA | 29.7 uA | tt |
| power-down supply current | power | at most 1 uA | 0.979 uA | ff_hot |
| reference current in power-down (own row) | power | at most 0.1 uA | 0.006 uA | ff_hot |
| vout move while ready is high (own row) | code | at most 1.6 mV | 0.001 mV | tt |
| ready lead after each code change (own row) | code | at least 0 ns | 10.5 ns | tt |
| stretch: wake-up within 300 ns | top | at most 300 ns | 231.9 ns | ss_hot |
| stretch: output noise, 1 kHz to 100 MHz, from .noise | noise | at most 600 uVrms | 235.3 uVrms | tt |

The drawn string is signed off on its own (`signoff/ondac_string.toml`, DRC,
LVS and its rows on the extracted layout). In that CI run it ended
`SIGNOFF PASS`: the largest tap INL under mismatch was 0.562 LSB (at most
0.6, ss_cold, 30 samples) and the drop across S_top 0.241 mV (at most 0.25,
ff_hot), both on the extracted layout. The planted fault of each
configuration was caught.

The power-down current meets its limit by only 2 %. The sequencer alone
draws about 0.88 uA of it (doc/notes/powerdown-current.md).

The whole of CI took 20.3 to 22.5 minutes in four runs of the same decks
(f64d170, 21e80ea, e411505 and 903b334), within its budget of 25. The top
bench needs 32,000 to 34,500 Newton iterations and about 9,000 to 9,600 time
points a corner, but its time varied from run to run with the load beside
it, at 5.8 to 7.8 ms an iteration. It took 186 to 213 s a corner at e411505
and 193 to 222 s at 21e80ea, within the budget of 4 minutes (240 s), but
210 to 250 s at f64d170 (over at ss_hot) and 228 to 259 s at 903b334 (over at
ff_hot, tt and fs_cold). The budget is therefore not met reliably. It stays
listed in `signoff/pending`, and the runs behind it are in
doc/notes/top-run-time.md.
The model, the sequencer's model bench and reset test, and the flow are not
built yet, and their rows are open in `signoff/pending`, so the macro's
sign-off ends `SIGNOFF OPEN`, not `SIGNOFF PASS`.

## 4 Use

The two commands below do all the set-up on a fresh machine.

| command | what it does |
|---|---|
| `make` | builds the sequencer netlist and the string layout, and runs the main job, the whole macro's wake-up at tt on transistors |
| `make test` | builds everything, runs pytest, the kit-rule script and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

Other targets are `make sizing` (lookup tables and the sizing table),
`make layout` (writes `build/gds/ondac_string.gds`), `make kit-rules` and
`make crossings` (block benches and the shortest whole-circuit wake-up at the
crossings of the ranges, outside CI; results in `doc/crossings.rst`).

The project needs these tools on the PATH: `signoff` (the project's sign-off
command), ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Yosys with
read_slang, Icarus Verilog 13, KLayout's Python module in `PYTHON_EXE`, GNU
make and Python 3 with numpy and pytest (installed by `make`). Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failed item is on the list of open items in `signoff/pending`.

## 5 Repository

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top level `ondac.spice`; `generate.py` types out the regular string and tree netlists |
| `rtl/` | the sequencer in SystemVerilog, its Yosys script and the SPICE netlist writer |
| `layout/` | the string's klayout.db script, its plot, and the kit-rule script |
| `benches/` | ngspice decks named after the figures that the sign-off reads, and `measure.py` for settling and linearity |
| `sizing/` | gm/ID sweeps and the sizing script |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | pytest of the sizing tables, the measurements, the sequencer, the layout and the kit rules; planted faults in `tests/faults/` |
| `doc/` | sizing record, design review findings, crossing runs, layout plot and notes on design failures |
