# Run time and time-step failures of the whole-circuit bench

## 1 First cut

The first top run at tt took 18.5 minutes. With a larger print step it
stopped with 'timestep too small' at the vref_hi node about 90 ns after the
first pd release. The print step then went to 1 ns, and the options to gear,
reltol 1e-4, abstol 1e-10 A, vntol 1e-5 V and trtol 1 for every bench, with
KLU for the top and power decks. With these options the CI run of the first
cut took 11 to 16 minutes a corner and stopped at ss_cold at 3.65 us, on a
clock edge. That run did not record time points or iterations.

## 2 Cause of the stops

The stop was bisected at ss_cold with the options of the kit notes that
failed fastest (reltol 1e-3, abstol 1e-10, vntol 1e-5). The analog core alone
with bench-driven enables ran through (5,624 points, 21,312 iterations). The
sequencer alone with its drivers stopped at 0.375 us. One sg13g2_dfrbpq_1
toggling through an inverter, clocked through sg13g2_buf_1, is enough: it
stopped at 0.50 us with the time step at 6.25e-21 s, naming the buffer's inner
node. Every stop of that small deck, 0.3 ns into a rising clock edge, came
while the buffer's first stage began to switch. It also stopped with a 1 kOhm
source in place of the buffer, then naming the flop's clock pin.

The iteration does not converge even at a step of 1e-20 s, where every
capacitor dominates its node. A step that small cannot fail from truncation,
so the failure lies in the iteration at that bias of the kit's PSP transistors
at ss and -40 C, and not in the bench or in the sequencer's logic. Which
term of the model is at fault was not found. Gate resistance (rgo of 10 Ohm in
a scratch copy of the model card) made no difference.

On the small deck, pass or fail followed the clock phase and each option
rather than any trend. The table gives the runs of the 5 us deck (time
points, iterations, result).

| options (gear, abstol 1e-10 unless given)        | clock delay 0       | clock delay 0.137 ns | other delays     |
|---------------------------------------------------|---------------------|----------------------|------------------|
| reltol 1e-3, vntol 1e-5                           | 729, 16,964, 0.50 us | not run              |                  |
| reltol 1e-3, vntol 1e-6                           | 6,769, 65,003, pass | 292, 7,332, 0.19 us  |                  |
| reltol 1e-3, vntol 1e-5, chgtol 1e-15             | 16,655, 95,766, pass | 16,650, 95,964, pass |                  |
| reltol 1e-3, vntol 1e-5, chgtol 1e-16             | 23,727, 207,960, 4.41 us | 2,623, 24,490, 0.48 us |              |
| reltol 1e-3, vntol 1e-5, abstol 1e-8              | 463, 10,972, 0.31 us | 5,737, 113,040, 4.24 us |              |
| reltol 3e-4, vntol 1e-5, trtol 1                  | 13,708, 115,442, 2.78 us | 24,760, 101,478, pass |              |
| reltol 1e-4, vntol 1e-5, trtol 2                  | 28,439, 109,669, pass | 7,162, 57,120, 1.25 us | 0.3 ns: pass   |
| reltol 1e-4, vntol 1e-5, trtol 1 (as landed)      | 35,384, 127,689, pass | not run              |                  |
| as landed, clock as a smooth tanh of a sine       | 8,507, 77,116, 1.12 us | 7,420, 68,820, 0.98 us |              |

On the whole circuit at ss_cold, the same options as the fastest row stopped
at 1.23 us (2,408 points, 28,976 iterations), and with chgtol 1e-15 added and
the smooth clock at 0.28 us. With chgtol 1e-15 alone the run passed 2.2 us
after 30 minutes and was stopped, slower than the landed options.

## 3 Fix and cost

No option set was found that is both robust and fast. The sequencer was made
leaner (doc/notes/seq-lean-register.md) and the timeline was cut from
5.45 us to 4.60 us by shorter power-down gaps and shorter windows at code 32,
keeping the four wake-ups and the code steps. With the landed options the
top bench then ran to the end at all five corners (first and second groups of
the table below, on this machine with 8 cores and 8 to 12 runs at a time).

The follower's power-down change (doc/notes/amplifier-node-spike.md) moved
the stop back: ss_cold stopped at 0.219 us, 0.38 ns after a rising clock
edge, at exactly the same time with abstol 1e-11 and without KLU. On that
deck, trtol 2 stopped at 3.41 us and rshunt 1e12 at 3.69 us, while vntol
1e-6 (the ngspice default, in place of 1e-5) ran to the end. Runs with gmin
1e-11, chgtol 1e-15 and reltol 5e-5 were slower, and were ended
early. vntol went to 1e-6 for every bench of the macro.

| corner  | timeline | follower, vntol          | time points | iterations | transient time (s) |
|---------|----------|--------------------------|------------:|-----------:|-------------------:|
| tt      | 5.45 us  | first clamp, 1e-5        | 51,235      | 168,864    | 1,062              |
| ss_cold | 5.45 us  | first clamp, 1e-5        | 53,176      | 178,925    | 1,121              |
| tt      | 4.60 us  | first clamp, 1e-5        | 46,819      | 155,154    |   933              |
| ss_cold | 4.60 us  | first clamp, 1e-5        | 48,463      | 164,785    |   989              |
| ss_hot  | 4.60 us  | first clamp, 1e-5        | 45,089      | 150,397    |   882              |
| fs_cold | 4.60 us  | first clamp, 1e-5        | 48,677      | 162,332    |   955              |
| ff_hot  | 4.60 us  | first clamp, 1e-5        | 45,479      | 150,210    |   916              |
| ss_cold | 4.60 us  | clamp window, 1e-5       | 2,123       | 16,628     | stopped at 0.219 us |
| ss_cold | 4.60 us  | clamp window, 1e-6       | 48,301      | 168,900    | 2,416 (10 runs at a time) |

In the final CI run (8 cores, five top runs beside the other benches) the
top bench took 744.8 s at tt (46,907 points, 159,954 iterations), 785.7 s at
ss_cold (48,301, 168,900), 735.2 s at ss_hot (44,976, 154,852), 785.9 s at
fs_cold (48,553, 167,205) and 728.1 s at ff_hot (45,369, 154,585).

The budget of 4 minutes a corner is not met. About four fifths of the time
points fall within 2 ns after a clock edge (tt, 5.45 us: 54 % of the steps
are under 10 ps), because every edge switches the clock gate and the bench
buffer, and the landed tolerances resolve each edge with about 100 points. A
ramp of 0.2 ns instead of 1 ns on the bench clock changed the wake bench at
tt by 4 % (8,745 against 9,116 points). The options that resolve an edge
with a fifth of the points are the ones that stop at ss_cold.

## 4 Pin ramps and the second fix

The stops of section 2 all came 0.3 to 0.45 ns into a 1 ns ramp of a bench
source, when the first stage of the kit buffer behind it began to switch.
The pulse source puts a breakpoint at the start of the ramp, after which the
step restarts at a tenth of the ramp and doubles, so by the time the buffer
switched the step had grown to tens of picoseconds. With a 50 ps ramp the
switching falls inside the restarted step. In a copy of the ngspice sources
(dctran.c, niiter.c and osdiload.c, which may differ from the installed
ngspice 45), a rejected step restarts from the last Newton iterate, and the
OSDI devices are evaluated at that iterate. That fits the failure persisting
down to a step of 1e-20 s once the first iteration had failed, but it was
not traced in a debugger.

Every pin source of the top, code, wake and power benches now ramps in
50 ps (clock, pd and code). The runs below and the figures quoted in this
section and the next two are `signoff sim` runs of the benches on this
machine, on the schematic blocks with the extracted string, one ngspice thread
each and five to seven at a time:

| pin ramps | options (gear, abstol 1e-10, vntol 1e-6)  | corner  | time points | iterations | result |
|-----------|-------------------------------------------|---------|------------:|-----------:|--------|
| 1 ns      | reltol 1e-3, itl4 100                     | ss_cold | | | stopped at 0.141 us |
| 1 ns      | reltol 1e-3, itl4 100                     | tt      | | | stopped at 0.188 us |
| 1 ns      | reltol 1e-4, itl4 100                     | ss_cold | | | stopped at 0.219 us |
| 50 ps     | reltol 1e-4, trtol 1 (as landed)          | ss_cold | 48,301 | 168,900 | ran, 1,170 s |
| 50 ps     | reltol 1e-4                               | ss_cold | 24,055 | 85,459 | ran, 572 s |
| 50 ps     | reltol 1e-3                               | ss_cold | 11,645 | 44,082 | ran, 308 s |
| 50 ps     | reltol 1e-3                               | tt      | 12,043 | 43,816 | ran, 300 s |
| 50 ps     | reltol 1e-3, vntol 1e-5                   | ss_cold | 11,651 | 43,369 | ran, 311 s |
| 50 ps     | reltol 1e-3, max step 4 ns                | ss_cold | | | stopped at 1.063 us |
| 50 ps     | reltol 1e-3, max step 2 ns                | ss_cold | 9,643 | 40,294 | ran, 287 s |

itl4 made no difference. A stopped run spent 1,313 iterations on its last
time point over all its cut steps, so the iteration fails at every step size
once it has failed at the first. On the first 1.2 us at ss_cold, reltol 2e-3 and chgtol
1e-13 stopped again, and trtol 15 (-7 % iterations) and a 100 ps clock ramp
(-4 %) gained little. Matrix load, that is the evaluation of about 930 PSP
transistors, takes 90 % of the time (65 of 73 s in that run).

The top, code and wake decks set reltol 1e-3 with the default trtol of 7 on
their own; every other bench keeps the configuration's reltol 1e-4 and trtol 1.
The figures moved by less than the tolerance that they are judged against.
At ss_cold, reltol 1e-3 against 1e-4 with trtol 1 gave settling 146.4
against 145.9 ns, a ready lead of 85.6 against 86.0 ns, the same final error
(8.859 mV) and a hold figure of 0.0127 against 0.0126 mV. The held figure is
the height of a spike of about 2 ns and moves most (24.8 against 28.2 mV, limit
50 mV). The timeline was also cut from 4.60 to 4.31 us: the first release
after two periods in place of four, code-63 windows of 770 ns (ready comes at
most 232 ns after release, and the final value needs 500 ns after ready),
code-32 windows of 400 ns, and 60 ns after the last pd.

With all of this the top bench ran at every corner (five top runs and the
code bench at a time, schematic blocks with the extracted string):

| corner  | time points | iterations | transient time (s) |
|---------|------------:|-----------:|-------------------:|
| tt      | 11,402 | 41,951 | 230.5 |
| ss_cold | 11,017 | 42,229 | 228.9 |
| ss_hot  | 11,145 | 41,425 | 218.8 |
| fs_cold | 11,283 | 41,327 | 230.8 |
| ff_hot  | 11,032 | 40,527 | 217.4 |

The code bench at tt took 76.7 s (3,851 points, 14,396 iterations). The
iteration cost of this machine was 5.2 to 7.0 ms, against 4.7 ms in the
previous CI run, so the same deck can take a third longer from one machine to
the next. The times of the final CI run are in the README.

## 5 CI time and the inl sweep

With the top bench at under 4 minutes, a CI run of that change on a fresh
clone took 31.1 minutes. The inl bench was the longest part: its 155 runs
(five corners, each nominal and 30 mismatch samples) kept the workers busy
for 25 minutes, and the other benches started only after it. The deck of
its first mismatch sample at tt (schematic blocks with the extracted string),
run again in ngspice outside signoff, took 17,483 Newton iterations for 64
operating points, with gmin stepping at 23 of them. The binary count changes
up to six bits at once, and every changed bit switches a buffer, a select
inverter and half of a tree level.

The sweep now steps through the codes in Gray order, so one bit changes a
step. On the same deck it took 6,966 iterations with gmin stepping at 9
steps, and every level agreed with the binary sweep within 0.3 uV.
Shunts of 1 GOhm or 10 GOhm on every node (rshunt) did not reduce the
iterations and moved vout by 4.1 and 0.41 mV, and reltol 1e-5 in place of
1e-6 saved nothing, so neither was kept.

The power bench stays at the configuration's reltol 1e-4 and trtol 1 (3.5
minutes). With the top bench's options it ran in a third of the time, but its
power-down average moved by 0.15 % at ff_hot and by 2 nA at tt, which is
too much beside the 2 % margin of that row.

## 6 Pin drivers and the second full-scale window

In that CI run the top bench took 248 to 269 s a corner, over the budget,
with the same iterations as before (40,500 to 42,200). Beside the Gray-order
inl runs an iteration cost 6.0 to 6.4 ms, against 5.2 ms in the run before.
Two further option sets failed on the whole deck: reltol 1e-3 with trtol 15
and a 2 ns maximum step stopped at ss_cold (2.38 us) and ss_hot (0.84 us),
and at tt, fs_cold and ff_hot it miscounted clock edges (a wake-up of
237.9 ns, and windows that ended too early after ready).

Two changes to the bench itself gave the margin:

- The pins are driven straight from the 50 ps sources, without the kit
  buffers in front of them. Each clock edge then switches only the macro's
  own input cells. At every corner this cut the iterations by 13 % (34,294
  to 37,066 at 4.31 us), and no figure moved by more than 0.01 ns or 0.01 mV
  except the spike of the held figure.
- Only the first wake-up at code 63 lasts 500 ns after ready. The second is
  judged against that window's final value and lasts 400 ns, like the
  code-32 ones. The timeline is 3.93 us.

Both together, five top runs, the code bench and the power bench at a time
(`signoff sim`, schematic blocks with the extracted string):

| corner  | time points | iterations | transient time (s) |
|---------|------------:|-----------:|-------------------:|
| tt      | 9,524  | 34,333 | 207.8 |
| ss_cold | 9,207  | 33,430 | 190.2 |
| ss_hot  | 9,009  | 32,004 | 190.1 |
| fs_cold | 9,577  | 34,512 | 204.2 |
| ff_hot  | 9,462  | 34,004 | 206.1 |

In the CI run of that change (commit f64d170, fresh clone, 22.5 minutes in
all) the same iterations took 209.9 s at fs_cold, 216.8 s at ss_cold,
227.9 s at tt and ff_hot, and 250.0 s at ss_hot, at 6.1 to 7.8 ms an
iteration, over the budget at ss_hot by 10 s. The next CI run (commit
21e80ea, documents only changed, 20.6 minutes in all) took 193.0 s at
ss_hot, 212.3 s at fs_cold, 214.6 s at ff_hot, 218.6 s at ss_cold and
221.7 s at tt, at 6.0 to 6.5 ms an iteration, all within the budget. Two
more runs of the same decks (comments and documents changed only) took 185.8
to 213.4 s (e411505) and 227.9 to 258.9 s (903b334, over at ff_hot, tt and
fs_cold). The budget is therefore met or missed by the spread of the
iteration cost under load (5.8 to 7.8 ms), and it stays listed in
`signoff/pending`. A
maximum step of 2 ns with the straight-driven pins stopped at tt, ss_cold
and ff_hot, each exactly on a clock edge, so the remaining lever is the
iteration count of the clock edges themselves.

## 7 After the follower's new lengths

The CI run at commit e653075 (fresh clone, 21.3 minutes in all, with the
model bench, the flow and the fourth fault added) ran the top bench on the
follower with its lengths chosen again for gain error. It took 9,009 to
9,588 time points and 32,068 to 34,599 iterations a corner, and 204.2 s at
ss_hot, 214.8 s at ss_cold, 214.9 s at ff_hot, 217.7 s at tt and 219.0 s at
fs_cold, within the budget. The next CI run (commit d198ef4, documents
only changed, 20.9 minutes in all) took the same time points and
iterations in 179.9 to 196.6 s a corner, and the run at 3fe0ca6 (tests,
documents and the sequencer bench's model changed, 23.8 minutes in all) in
198.1 to 213.4 s. Over seven CI runs the budget was met in five and missed
in two, so it stays listed.

## 8 Pin drivers through a kit buffer's resistance

Every transistor bench that drives d, pd or clk (top, code, wake, power and
pd_blocks, and the wake deck that the model bench derives) now reaches each
pin through a series resistance `rpin` from a source that ramps as a kit
buffer's output does, in `tpin` on pd and d and `tpin_clk` on clk. The
model bench's step deck feeds the follower's enables the same way, because
the sequencer's cells drive them in the macro. The three values are set
once in `benches/fixture.spice`. The inl, stab and noise benches keep their
kit buffers on static pins.

### 8.1 Kit buffer at the pins

sg13g2_buf_1 on its own rail at vdd, fed by a 50 ps ramp, was run into the
sequencer's own input cells (`signoff sim benches/unit/pin_driver.toml
pin_driver`, schematic sequencer). The load is the charge into the pin over
each swing divided by vdd, the edge is taken at the pin from 10 to 90 %,
and the output resistance is the secant from each rail to 50 mV off it. The
table gives the results at the three corners.

| corner  | load clk, pd, d (fF)  | clk rise, fall (ps) | pd rise, fall (ps) | d rise, fall (ps)      | resistance near vdd, vss (Ohm) |
|---------|-----------------------|---------------------|--------------------|------------------------|--------------------------------|
| tt      | 2.7, 9.4, 7.8 to 9.9  | 29, 26              | 65, 48             | 68 to 85, 47 to 56     | 1,775, 1,018                   |
| ss_cold | 2.5, 8.9, 7.5 to 9.4  | 34, 32              | 75, 59             | 78 to 104, 56 to 64    | 2,064, 1,134                   |
| ff_hot  | 2.9, 9.9, 8.1 to 10.4 | 25, 24              | 54, 44             | 55 to 68, 44 to 55     | 1,433, 1,077                   |

The clock reaches one gate (the clock-hold OR), pd three and each d bit two
or three. The loads are 7 to 25 % above the sums of the kit's typical
Liberty pin capacitances (2.5 fF on clk, 8.2 fF on pd, 7.3 to 8.0 fF on d).
They will change when the sequencer is power-gated, and the deck takes
them from the sequencer's netlist, so it can simply be run again then. Its
operating point failed at ss_cold without KLU, which it now sets. The
fixture takes the slowest values of the three corners, all at ss_cold:
2.1 kOhm (near vdd), 105 ps (the rise into d3) and 35 ps on clk.

### 8.2 Choice of driver

Both drivers were run on the top bench at ss_cold and tt, two runs at a
time: a kit buffer on vdrv in front of each pin, fed by the 50 ps ramps,
and `rpin` fed by ramps as long as the buffer's edge. The table compares
them with main's decks (14ac6aa), whose pins are driven straight from the
50 ps sources.

| pins                 | corner  | time points | iterations | transient time (s) | wakeup_ns | ready_lead_ns | err_mv | held_mv |
|----------------------|---------|------------:|-----------:|-------------------:|----------:|--------------:|-------:|--------:|
| straight, 50 ps      | ss_cold | 9,219       | 33,513     | 164.6              | 231.93    | 47.666        | 10.216 | 20.82   |
| rpin, buffer's edge  | ss_cold | 9,533       | 35,217     | 175.9              | 231.89    | 47.686        | 10.216 | 14.39   |
| kit buffers          | ss_cold | 10,157      | 39,547     | 228.9              | 231.93    | 47.672        | 10.216 | 24.19   |
| straight, 50 ps      | tt      | 9,518       | 34,327     | 162.7              | 231.79    | 66.153        | 4.883  | 25.22   |
| rpin, buffer's edge  | tt      | 9,541       | 33,966     | 161.9              | 231.75    | 66.155        | 4.883  | 9.70    |
| kit buffers          | tt      | 10,501      | 39,149     | 200.0              | 231.78    | 66.143        | 4.883  | 23.99   |

The series resistance cost 5 % more iterations at ss_cold and 1 % fewer at
tt, and the kit buffers 18 % and 14 % more, so the series resistance was
chosen. Both ran through at both corners. Wake-up and ready lead moved by
at most 0.04 ns and 0.02 ns, against 0.5 ns and 0.4 ns between reltol 1e-3
and 1e-4 (section 4), and the error by less than 1 uV.

The held figure moved by up to 16 mV with either driver. It is the largest
sample of |vout| before pull_dn crosses mid-rail, 35 to 60 ns after the
release, where vout falls by about 20 mV in one time step of 60 to 80 ps.
The figure therefore follows where the time points fall. Interpolated at
that crossing, vout agreed within 2 mV between the three drivers at each
wake-up (-29.2 to -30.0 mV at tt, -26.0 to -27.9 mV at ss_cold). The
figure stayed between 8 and 25 mV in these runs, against its limit of
50 mV.

### 8.3 Cost and figures of each bench

Each bench was run with main's decks (before) and with the committed decks
(after), `signoff sim` on this machine, schematic blocks with the extracted
string, two runs at a time. The power deck prints no rusage, so its time
points and iterations come from the same decks run again in ngspice with
`.option acct` (the seconds are those of the `signoff sim` runs). The table
gives the cost.

| bench | corner  | time points, before | after | iterations, before | after  | transient time (s), before | after |
|-------|---------|--------------------:|------:|-------------------:|-------:|---------------------------:|------:|
| top   | ss_cold | 9,219               | 9,533 | 33,513             | 35,217 | 164.6                      | 180.4 |
| top   | tt      | 9,518               | 9,541 | 34,327             | 33,966 | 162.7                      | 182.9 |
| code  | tt      | 3,484               | 3,515 | 12,501             | 12,642 | 63.9                       | 59.0  |
| wake  | ss_cold | 2,279               | 2,361 | 7,292              | 7,594  | 33.5                       | 34.5  |
| wake  | ff_hot  | 2,345               | 2,350 | 7,576              | 7,471  | 36.7                       | 34.7  |
| power | tt      | 7,521               | 7,347 | 23,971             | 22,874 | 121.9                      | 110.7 |
| power | ff_hot  | 7,052               | 7,002 | 22,378             | 22,125 | 104.6                      | 105.5 |

The top runs after are the same decks as the series-resistance runs of
section 8.2, with the same time points and iterations, and took 180.4 s
against 175.9 s and 182.9 s against 161.9 s, so the time alone spreads by
up to 13 % on this machine. Scaled by the iterations, the CI run at e653075
would have taken about 226 s at ss_cold and 215 s at tt. The other three
corners were not run with the new drivers, and the budget stays listed.

The table below gives the figures before and after.

| bench     | corner  | figure          | before   | after    |
|-----------|---------|-----------------|---------:|---------:|
| code      | tt      | ready_hold_mv   | 0.00756  | 0.00723  |
| code      | tt      | ready_lead_ns   | 10.520   | 10.532   |
| power     | tt      | idd_pd_ua       | 0.015128 | 0.015647 |
| power     | tt      | idd_on_ua       | 29.430   | 29.430   |
| power     | tt      | iref_pd_ua      | 0.000201 | 0.000201 |
| power     | ff_hot  | idd_pd_ua       | 0.97869  | 0.97838  |
| power     | ff_hot  | idd_on_ua       | 31.020   | 31.019   |
| power     | ff_hot  | iref_pd_ua      | 0.005567 | 0.005567 |
| wake      | ss_cold | wakeup_ns       | 231.93   | 231.89   |
| wake      | ss_cold | ready_lead_ns   | 66.469   | 66.472   |
| wake      | ss_cold | err_mv          | 10.213   | 10.213   |
| wake      | ss_cold | held_mv         | 7.84     | 7.96     |
| wake      | ff_hot  | wakeup_ns       | 231.69   | 231.65   |
| wake      | ff_hot  | ready_lead_ns   | 68.187   | 68.196   |
| wake      | ff_hot  | err_mv          | 0.0204   | 0.0204   |
| wake      | ff_hot  | held_mv         | 12.60    | 10.63    |
| top       | ss_cold | wakeup_ns       | 231.93   | 231.89   |
| top       | ss_cold | ready_lead_ns   | 47.666   | 47.686   |
| top       | ss_cold | err_mv          | 10.216   | 10.216   |
| top       | ss_cold | held_mv         | 20.82    | 14.39    |
| top       | tt      | wakeup_ns       | 231.79   | 231.75   |
| top       | tt      | ready_lead_ns   | 66.153   | 66.155   |
| top       | tt      | err_mv          | 4.883    | 4.883    |
| top       | tt      | held_mv         | 25.22    | 9.70     |
| pd_blocks | ff_hot  | total_na        | 972.54   | 972.54   |

The power-down current at tt rose by 0.5 nA, and at ff_hot, where its row
binds, it fell by 0.3 nA. The pd_blocks bench is an operating point, so
`rpin` changes nothing there. The model bench (`signoff sim`, tt and
ss_hot) gave a slew of 31.81 and 26.55 V/us, a delay of 25.20 and 25.74 ns
and a model error of 1.92 and 2.93 %, against 31.83 and 26.55 V/us, 25.24
and 25.76 ns and 1.93 and 2.92 % in the CI run at 3fe0ca6.

## 9 Power gate and time-step marks

With the sequencer behind its power gate, the top bench stopped with
'timestep too small' in most of its runs. The runs below are `signoff sim`
runs of the top bench, or its generated deck changed and run again in
ngspice, on the schematic blocks with the extracted string, five to eight
runs at a time on this machine.

Three kinds of stop were seen. On a clock edge, 0.08 to 0.9 ns after it,
while the sequencer counts (ss_cold, ss_hot, fs_cold and ff_hot in
different versions). At the reset's release, 0.6 ns after it, where the
sequencer leaves reset, the enables rise and the string is connected (tt
and ss_cold). At the operating point at ss_cold, where the collapsed rail
left the sequencer's nodes on femtoampere leakage (fixed in the design by
the rail discharge, doc/notes/power-gate.md). The cause of the first two is
the one of section 4: a step that has grown since the last breakpoint when
many cells switch at once.

| version at ss_cold                                           | result              | points | iterations |
|--------------------------------------------------------------|---------------------|-------:|-----------:|
| reltol 1e-3, rshunt 1e13                                     | stopped at 2.563 us |        |            |
| as above, breakpoint 0.1 ns before each reset release        | stopped at 2.563 us |        |            |
| as above, every pin through 10 Ohm in place of 2.1 kOhm      | ran through         | 9,775  | 35,649     |
| reltol 5e-4, rshunt 1e13                                     | ran through         | 11,558 | 41,571     |
| clk through a kit buffer, other pins through 2.1 kOhm        | ran through         | 10,321 | 40,826     |
| every pin through a kit buffer                               | stopped at 3.110 us |        |            |
| 40 um header units                                           | stopped at 65.0 ns, rail rise |  |       |
| marks 0.1 to 0.45 ns after each clock edge, release marks    | stopped at 0.907 us, en_buf |  |       |
| marks 0.1 to 1.3 ns after each clock edge, release marks     | ran through         | 17,590 | 53,838     |
| one set of marks and reltol 5e-4                             | ran through         | 15,237 | 51,094     |

A kit buffer on clk alone then stopped at ss_hot, fs_cold and ff_hot. The
first set of marks alone ran at tt, ss_hot, fs_cold and ff_hot (13,400 to
14,000 points, 44,200 to 45,000 iterations, 243 to 249 s) and stopped at
ss_cold on the first gated edge of a wake-up. The decks therefore carry two
pulse sources that drive nothing and put breakpoints 0.1, 0.2, 0.3, 0.45,
0.6, 0.9, 1.0 and 1.3 ns after every clock edge, and the top bench one
0.1 ns before each reset release, at the delay that it measures first. The
wake, code, power and pgate benches, which do not measure the delay, mark
every 0.2 ns from 1.7 to 3.1 ns after their release. Every whole-macro
transient deck also sets rshunt to 1e13 Ohm, which held the operating point
at ss_cold and adds at most 0.1 nA to any current that a bench reads.

With these the top bench ran at all five corners (`signoff sim`, five runs
at a time):

| corner  | time points | iterations | transient time (s) |
|---------|------------:|-----------:|-------------------:|
| tt      | 17,676      | 52,744     | 286.4              |
| ss_cold | 17,597      | 54,115     | 287.7              |
| ss_hot  | 17,291      | 53,005     | 280.5              |
| fs_cold | 17,638      | 53,838     | 290.6              |
| ff_hot  | 17,567      | 51,766     | 282.9              |

That is over the budget of 240 s a corner. The marks cost about 60 % more
time points and 30 % more iterations than the version without the power
gate (section 8), and the power gate's own devices add about 9 % to each
iteration.

The same decks on 30 mismatch samples at ss_hot (`signoff sim ... --samples
30` at 37f5126) ran through in 29 of 30 samples. In the thirtieth, the short
run that measures the reset's delay stopped on 'timestep too small' 0.1 ns
after the reset's release, before its stop condition (the reset below
0.4 V) was reached, and the message voids the run in the sign-off. That run
now stops at 0.9 V, before the release, and the pd source marks the first
release on the same grid as the other benches. The five corners then ran
through again (`signoff sim` at 0bf5d9b's decks, five at a time, 268 to
270 ns wake-up).

## 10 Marks on rising edges while the sequencer counts

The decks of section 9 spent about 130 time points on every clock period,
in power-down and after ready as much as while the sequencer counted (top
bench at tt, `signoff sim` at 5ac686f's decks, 17,707 points, 53,083
iterations, 289.1 s alone on this machine). Without marks a period after
ready took about 66 points and one in power-down about 52. Every stop seen
in the runs below came 0 to 1.2 ns after a rising clock edge (the
sequencer counts and its clock gate opens on that edge) or within 0.5 ns
of a reset release; none came after a falling edge.

Each version was run at all five corners (`signoff sim`, schematic blocks
with the extracted string, 5 to 10 runs at a time on this machine). Runs
that were ended once another corner of the same version had stopped give
no figures. T is the clock period.

| version | marks | result | time points | iterations |
|---|---|---|---:|---:|
| A | both sets after every edge, from the edge before each release or code change until a period after ready | 4 of 5; ss_cold stopped at 2.250 us, a rising edge (72 T) after ready | 14,918 to 15,259 | 46,910 to 48,907 |
| B | first set after every edge in those windows, second set on the first 6 edges of a wake-up and the first of a code change | 5 of 5 | 12,727 to 13,004 | 42,431 to 44,075 |
| C | both sets on the first 6 or 7 edges of a wake-up and 3 of a code change only | 3 of 5; ss_cold stopped at 1.219 us (39 T, wake-up 2 at ready), ff_hot at 3.625 us (116 T, counting after a code change) | 10,665 to 11,017 | 37,956 to 38,837 |
| C, header of 8 units | as C, header twice as wide | ff_hot stopped at 1.063 us (34 T, counting) | | |
| C, 0.8 pF rail capacitor | as C, decoupling four times larger | ss_cold stopped at 64.6 ns, while the gated rail rose at the first release | | |
| B, maximum step 2 ns | as B | tt stopped at 1.281 us (41 T, after ready), ss_cold at 2.314 us (1.2 ns after 74 T) | | |
| G | both sets after every rising edge, none after falling edges | 5 of 5 | 13,414 to 14,058 | 43,858 to 45,870 |
| G, maximum step 2 ns | as G | ff_hot stopped at 1.410 us, 0.4 ns after the third release | | |
| G4 | first set after every rising edge, second set on the first 3 rising edges of a wake-up | fs_cold stopped at 2.720 us (1.0 ns after 87 T, counting after a code change) | | |
| H | both sets after the rising edges while the sequencer counts: 11 edges from each release, 10 from each code change | 5 of 5 | 12,208 to 12,732 | 41,104 to 43,065 |

The wider header and the larger rail capacitor were tried on the marks of
C only to see whether a stiffer gated rail removes the stops. They did not,
and the design keeps its header and capacitor. The top bench now carries
the marks of H. Its figures moved by at most 0.03 ns and 0.05 mV against
the decks of section 9 (tt: wake-up 269.30 against 269.28 ns, ready lead
66.20 against 66.18 ns, error 4.8787 mV in both). H has 20 % fewer
iterations than section 9 (41,104 to 43,065 against 51,766 to 54,115),
which at the 5.6 to 5.8 ms an iteration of the CI run at 5ac686f is 230 to
250 s a corner. H was not run on mismatch samples. The CI run's times are
in the README and in `signoff/pending`.

In the CI run at 89f7466 (fresh clone, 20 min 30 s in all) the top bench's
transient took 206.4 s at tt (12,515 points, 41,681 iterations), 208.5 s at
ss_cold (12,330, 41,846), 209.8 s at ss_hot (12,208, 41,270), 224.1 s at
fs_cold (12,732, 43,065) and 216.4 s at ff_hot (12,453, 41,104), the same
points and iterations as the runs of H above. The deck's whole run, from
its first operating point to the end of the measures, took 219 to 235 s.

With the offset trim (39 more devices in the follower) the same marks ran
at every corner in the final CI run, at 4705a2c (fresh clone, 32 min 29 s
in all), with 41,206 to 43,289 iterations. The transient took 218.0 s at
ff_hot, 225.6 s at ss_hot, 233.8 s at ss_cold, 235.0 s at tt and 239.5 s
at fs_cold, and the whole deck 228 to 252 s, over the budget at tt,
ss_cold and fs_cold, so the budget is listed in `signoff/pending` again.

The pgate deck, which marked only 1.7 to 3.1 ns after its release, stopped
on 'timestep too small' at ss_hot 1.4 ns after the release in the CI run at
1f51f53, with the planted fault that releases the reset with pd, so that
fault gave no figure. Marks every 0.2 ns from 0.3 ns after the release
cover the rail's rise, and the faulted deck then ran at all five corners
and missed its row (5.3 to 8.6 % of vdd); the deck without the fault gave
99.3 to 99.7 % (`signoff sim`, schematic blocks with the extracted string).

## 11 Maximum step after the slew boost

With the follower's slew boost the top bench ran at all five corners with
the marks of H (`signoff sim signoff/ondac.toml top code`, six runs at a
time on this machine, schematic blocks with the extracted string): the
transient took 217.6 s at tt, 225.9 s at ss_cold, 222.7 s at ss_hot, 225.0
s at fs_cold and 223.4 s at ff_hot, with 41,433 to 43,485 iterations, and
the whole deck 228 to 238 s. The boost adds 0.4 to 0.6 % to the iterations.

In a period after ready a run spends about 18 time points on the rising
clock edge, 16 on the falling one and one each nanosecond between them,
because the print step of 1 ns is also the largest step (tt, CI run at
4705a2c, 67 points a period from 500 to 800 ns). A largest step of 3 ns
cut the time points from about 12,400 to 10,300 and the iterations by 9 %
(tt, ss_cold and ss_hot), but at tt the second wake-up's ready came four
periods late, so the window after it ended 5 ns after ready and the run
gave no figures. The sequencer's timing near a release depends on the
step, so the largest step stays at 1 ns.

On 30 mismatch samples at ss_hot (`signoff sim signoff/ondac.toml top
--corner ss_hot --samples 30`, after the boost) 17 runs stopped on
'timestep too small' with a step of 1.25e-21 s, every one at vref_hi: at
0.173 us (two samples), 0.266 us (three), 0.985 us (four), 1.048 us (three),
1.141, 1.873, 2.329, 2.485 and 2.735 us. These are after the releases and
the code changes, in and out of the boost, and the nominal corners ran
through. The marks of H were chosen on nominal devices only. The wake-up
figures under mismatch were taken from the wake bench on the same 30
samples, which ran through (README, section 3). The stops at vref_hi are
not mended.

In the final CI run, at 02d7f50 (fresh clone, 23 min 28 s in all, with the
boost), the transient took 225.6 s at tt, 230.9 s at ss_cold, 227.0 s at
ss_hot, 238.2 s at fs_cold and 227.6 s at ff_hot (41,433 to 43,485
iterations), and the whole deck 237 to 251 s, over the budget at ss_cold
and fs_cold, so the budget stays in `signoff/pending`. CI itself came
within its 25 minutes in that run: the step bench took the slew and pole rows and the
tail fault off the model bench, which had set the faults' 9.5 minutes, and
pytest now runs beside the sign-off.

A tighter timeline was tried after that run: the first window 740 ns in
place of 770, the other wake-up windows 380 ns, the code windows 370 ns,
and the second, third and fourth wake-ups one, two and three periods
earlier, so the run ends 234 ns (6 %) sooner. At the five corners
(`signoff sim`, five runs at a time) it ran through, with every figure
within 0.49 ns (the ready lead at ff_hot) and 0.03 mV of the same runs on
the present timeline, but with only 3.4 % fewer iterations (39,957 to
42,080), since the periods left out were quiet ones. The code windows
cannot shrink further: ready comes 243 to 262 ns after a code change,
and the window must last 100 ns past it. The timeline was not changed.

The final CI run, at 13363bd, whose decks and netlists equal those of
02d7f50, took 25 min 15 s in all. Its top bench had the same time points
and iterations at every corner, but the transient took 246.3 to 262.7 s
and the whole deck 260 to 277 s, about 8 % longer an iteration, over the
budget at every corner. Both budgets are in `signoff/pending` again.

The CI run at 25c2096, whose decks and netlists differ from 13363bd's in
comments only, took 27 min 4 s with 181 CPU minutes. Its top bench had the
same iterations again, the transient took 261.1 to 279.8 s and the whole
deck 275 to 294 s (run folder's file times). The run at e4061ed, again with
the decks as they were but for comments, took 27 min 41 s with 179 CPU
minutes; its transient took 321.4 to 347.1 s and its whole deck 336 to
362 s, with the same iterations.
