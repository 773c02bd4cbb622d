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
at each row end) divides the references. A PMOS switch S_top disconnects it in
power-down. A binary tree of 126 CMOS transmission gates selects the tap into
the non-inverting input of a 5T follower with an NMOS pair. The follower's
tail is mirrored from the 20 uA bias pin through switches that open in
power-down, when an NMOS also pulls the output to ground. A synthesised
sequencer on the kit's standard cells enables the bias and the string at once
when pd falls, then the buffer, releases the pull-down after a 2-stage
synchroniser, counts five clock edges and raises ready.

```
 vref_hi --[1k]--+                        d[5:0]
                 S_top (PMOS)               |
                 |  ondac_string            v
                 |  64 x rhigh   t1..t63  ondac_tree   vsel    ondac_ota
                 |  8 folded rows ======> 126 TGs  =======> (+)          +--> vout
 vref_lo --[1k]--+-- t0                                     (-) <--------+   50 fF
                                                             | vbn       |
 ibias ----> ondac_bias (M6 diode, switches, clamps) --------+-----------+ pull-down
 clk, pd --> ondac_seq --> en_bias, en_str, en_buf, pull_dn ;  ready --> pin
```

The technique that sets the design apart is the sizing of the follower
against its headroom window at every corner. At 1.14 V and an input of
0.897 V the published 5T sizing (Sizing for Basic 5T-OTA) leaves M1 without
drain-source voltage. Here the PMOS mirror runs in deep weak inversion
(gm/ID of 21 to 33 in the sizing script's tables) to keep VSG3 low, and `sizing/size.py` prints, from gm/ID
tables that `sizing/lut.py` sweeps in ngspice, both top margins and the
bottom margin with the 3 sigma offset, the gain, the endpoint INL of the
follower error, the pole ratios and the wake-up budget at every corner and
crossing. `doc/sizing.rst` tabulates what changed from the published sizing
and why.

## 2 Results

The figures below come from `signoff run signoff/ondac.toml` in the CI run of
this design (the `.ci/run` of a fresh clone, 22 minutes on 8 cores, of which
the top bench took 11 to 16 minutes a corner). Every figure is from the
schematic netlists on the kit's transistors, with estimated wire loads; no
block is drawn yet. The worst value over the five locked corners is given
with the corner where it occurs.

| row | limit | worst | where |
|---|---|---|---|
| wake-up from pd release at codes 63 and 32 (top) | at most 1000 ns | 216.8 ns | ss_hot; not measured at ss_cold (see below) |
| ready lead over settling (top) | at least 0 ns | 100.1 ns | ss_hot; not measured at ss_cold |
| whole-circuit error at the checkpoints (top) | at most 30 mV | 17.4 mV (8.1 mV at tt) | ff_hot; not measured at ss_cold |
| INL, endpoint fit (inl) | at most 1 LSB | 0.128 LSB | ss_hot |
| smallest step (inl) | at least 0 LSB | 0.927 LSB | ss_hot |
| DNL under mismatch, 30 samples (inl) | at most 0.5 LSB | 0.187 LSB | ss_cold |
| mid-code error with 3 sigma, 30 samples (inl) | within 30 mV | 16.4 mV | ff_hot |
| phase margin through string and tree (stab) | at least 60 deg | 75.8 deg | fs_cold |
| active supply current (power) | at most 50 uA | 30.0 uA | tt |
| power-down supply current (power) | at most 1 uA | 0.875 uA | ff_hot |
| reference current in power-down (power, own row) | at most 0.1 uA | 0.006 uA | ff_hot |
| stretch: wake-up within 300 ns (top) | at most 300 ns | 216.8 ns | ss_hot |
| stretch: output noise, 1 kHz to 100 MHz, from .noise (noise) | at most 600 uVrms | 234.8 uVrms | tt |

At ss_cold the top bench's transient stopped with 'timestep too small' at
3.65 us, on the code change from 32 to 0, so the three top rows are open at
that corner and listed in `signoff/pending`. The model, the sequencer's
model bench, the flow and the drawn string are not built yet, and their rows
are open too. The sign-off therefore ends `SIGNOFF OPEN`, not `SIGNOFF PASS`.
The plan's budget of 2 minutes a corner for the top bench is not met, and the
whole of CI stays under its 30 minute aim.

## 3 Use

The two commands below do all the set-up on a fresh machine.

| command | what it does |
|---|---|
| `make` | builds the sequencer netlist and runs the main job, the whole macro's wake-up at tt on transistors |
| `make test` | builds everything, runs pytest and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

Other targets are `make sizing` (lookup tables and the sizing table) and
`make crossings` (block benches at the crossings of the ranges, outside CI).

The project needs these tools on the PATH: `signoff` (the project's sign-off
command), ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Yosys with
read_slang, Icarus Verilog 13, GNU make and Python 3 with numpy and pytest
(installed by `make`). Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failed item is on the list of open items
in `signoff/pending`.

## 4 Repository

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top level `ondac.spice`; `generate.py` types out the regular string and tree netlists |
| `rtl/` | the sequencer in SystemVerilog, its Yosys script and the SPICE netlist writer |
| `benches/` | ngspice decks named after the figures that the sign-off reads, and `measure.py` for settling and linearity |
| `sizing/` | gm/ID sweeps and the sizing script |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | pytest of the sizing tables, the measurements and the sequencer |
| `doc/` | sizing record, design review findings and notes on design failures |
