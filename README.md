# AZUQ quadrature write-clock generator

AZUQ turns one single-ended 3.2 to 6.4 GHz clock of 45 to 55% duty cycle into
four CMOS phases I, Q, Ib and Qb at half its frequency, for the data and
strobe serialisers of a DRAM PHY. It is transistor-level clocking IP on the
ASAP7 0.7 V FinFET models, simulated in ngspice, with a SystemVerilog
controller co-simulated through d_cosim and Verilator.

A common-gate/common-source active balun drives a master-slave static CML
divide-by-two. The master samples while ckp is high and the slave while ckn
is high, so the I-to-Q spacing equals ckp's high time. A duty-cycle adjuster
ahead of the divider moves only the rising edges of ckp and ckn, and the
quadrature loop trims it. An XOR of I and Q, RC averages and a StrongARM
comparator measure the error, and a TSPC divide-by-32 of I
clocks the controller. The gate enables pass through a retimer on the
phases (two flip-flops on I, then one on each gate's falling edge), while
park reaches the gates directly.

```
            +----------+   +-------+ P +----------+ ckp +---------+  I/Q  +-----------+   +------+
 CLKIN ---->| receiver |-->| balun |-->| adjuster |---->| divider |------>| converter |-->| gate |--> OUT_I, OUT_Q,
 3.2-6.4GHz +----------+   |       |-->|          |---->|         |       |    x4     |   |  x4  |    OUT_IB, OUT_QB
                           +-------+ N +----------+ ckn +---------+       +-----------+   +------+    (10 fF each)
                               ^          ^    ^ code, range     ^            ^ trims  |      ^ en (retimed), park
                           +------+       |                      |                     |
                           | bias |-------+----------------------+                     | I, Q, Ib, Qb before the gates
                           +------+                                                    v
   I (before its gate) --> +----------------+          +-----+   +----------+   +-----+   +------------+
                           | update_divider |          | xor |-->| averages |-->| mux |-->| comparator |--> cmp
                           +----------------+          +-----+   +----------+   +-----+   +------------+
                                   | upd_clk 50-100 MHz                  ladder --^   ^ sel, swap
                                   v                                                  |
                 ref_clk 100 MHz ---> [ azuq_ctrl, SystemVerilog ] -------------------+
```

## Results

The tables give the figures measured so far, each with the run that made
it. Figures marked schematic come from the transistor netlists with 0.15 fF
on each local net (nothing is drawn), figures marked model come from the
model fitted to the blocks at that corner, and the logic figures come from
RTL simulation in Icarus. Rows that are not met or not built yet stand in
`signoff/pending`.

The whole-generator figures come from `signoff sim` loop runs of 2026-12-22
with the self-timed comparator (`make loop C=tt`, 6.4 GHz input at 50% duty,
10 fF on each output, preset 3.5 to 4 LSB from the lock code that the same
run's chain runs find).
The CI run of commit 8096534 on 2026-12-23, with the controller's dead-zone
search, gave lock at every corner, residuals of 0.299, 0.611 and 0.397 ps,
0.87 mW at tt, 0% model agreement error with lock held at every corner,
and the same start-up and relock figures as in the table.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Preset off the lock code | +3.62 LSB | -3.53 LSB | -3.54 LSB | 3.5 to 4 LSB | loop, schematic with logic |
| Lock asserted and held, final code within 1 LSB of the lock code | update cycle 12 | update cycle 12 | update cycle 12 | within 16 cycles | loop, schematic with logic |
| Largest rising-edge spacing error at the pins, last four update cycles | 0.299 ps | 0.611 ps | 0.397 ps | 2.5 ps | loop, schematic with logic |
| Output duty cycle at the pins, untrimmed (trims at 8) | 51.14 to 51.20% | 51.90 to 51.95% | 50.61 to 50.66% | 50 +- 1.5% after trim | loop, schematic with logic |
| Supply power of the analog blocks at 3.2 GHz output | 0.87 mW | 0.71 mW | 1.11 mW | 3 mW at tt | loop, schematic with logic |
| Adjuster reach and mean step, range 3, 3.2 GHz input | 32.0 ps, 0.512 ps | 33.7 ps, 0.539 ps | 29.1 ps, 0.468 ps | 20 ps, 1 ps | chain, schematic |
| Least trim margin over 3.2 and 6.4 GHz at 45% and 55% duty, range failures | 15.5 ps, 0 | 17.3 ps, 0 | 11.9 ps, 0 | 0 ps, 0 | chain, schematic |
| Adjuster reversals over the code, both band ends | 0 | 1 | 4 | 0 (not met, listed) | chain, schematic |
| Spacing error at the pins after trim, 6 mismatch seeds, 6.4 GHz input (before trim) | no figure, a seed stops the clock | 3.256 ps (4.801 ps) | no figure, a seed stops the clock | 2.5 ps (not met, listed) | quadrature, schematic |
| Duty error at the pins after trim, same seeds (before trim) | no figure | 1.710% (3.594%) | no figure | 1.5% (not met, listed) | quadrature, schematic |
| Pulses under 40% and missing or extra edges, every code step of range 3 both ways, every trim step, enables across the phase cycle, 3.2 GHz output (least pulse) | 0, 0 (45.82%) | 8, 8 (19.35%) at the ckp bank's d5 borrow from s = -32 to -31: not met | 0, 0 (46.52%) | 0, 0 (not met at ss, listed) | glitch, schematic |
| Comparator offset under mismatch, mean plus three sigma | 2.45 mV (5 seeds) | 2.43 mV | 2.42 mV (5 seeds) | | quadrature, schematic |
| Monitor false and missed flags over 6 mismatch seeds | 0, 0 | 3, 5 | 0, 0 | 0, 0 (not met at ss, listed) | monitor, schematic |
| Least input margin at the comparator over 6 seeds, mismatch statistic | 0.729 ps | -0.602 ps | 0.697 ps | | monitor, schematic |
| Ladder tap residue at the first decision after a select change | 0.204 mV | 0.245 mV | 0.295 mV | | monitor, schematic |
| Model against settling run, 50 to 54% duty step at 6.4 GHz | 0% | 0% | 0% | 20% | model_check, settling run with behavioural clock chain |
| Lock held through a slow-gear frame before the step | held | held | held | held | model_check, settling run with behavioural clock chain |
| Reset release to all four outputs enabled at 1.6 GHz output | 3.91 us | 3.91 us | 3.91 us | 8 us | model (model bench) |
| Relock with stored codes, slower of 1.6 and 3.2 GHz output | 197 ns | 194 ns | 200 ns | 500 ns | model (model bench) |
| Adjuster step, range 3, at 3.2 and 6.4 GHz input | 0.477, 0.476 ps | 0.483, 0.479 ps | 0.450, 0.450 ps | | model bench, schematic |
| I-to-Q skew at s = 0 | -1.17 ps | -0.89 ps | -2.20 ps | | model bench, schematic |
| XOR less XNOR gain at 3.2 GHz output | 9.15 mV/ps | 8.85 mV/ps | 9.54 mV/ps | | model bench, schematic |
| Converter trim step at 3.2 GHz output | 0.286% | 0.354% | 0.250% | 0.3% budget | model bench, schematic |
| Update divider division, I at 3.2 GHz | 32 | 32 | 32 | 32 | model bench, schematic |
| Comparator offset, no mismatch | -0.25 mV | -0.25 mV | -0.25 mV | | model bench, schematic |
| Controller cases failed, of cases run | 0 of 76 | no corner | no corner | 0, at least 6 | logic, Icarus |
| Outputs unknown after reset | 0 | no corner | no corner | 0 | logic, Icarus |

The chain, monitor and model_check figures are from `signoff sim` runs of
2026-12-22. The monitor and model_check runs used the present ladder with
12.5 kohm at each tap. The loop and monitor figures, and the model figures at tt
(3.91 us and 197 ns again), come from the StrongARM comparator with a
clocked tail and a self-timed reset. The model figures at ss and ff, the
update divider division and the comparator offset come from the fits of
the model_check runs of 2026-12-22 with that comparator, which are the
model bench's own (3.91 us and 194 ns at ss, 3.91 us and 200 ns at ff).
The glitch figures at tt and ff come from `signoff sim` glitch runs of 2026-12-23, one transient a corner at 6.4 GHz input with each code carry made at one clock phase. The ss figures come from the `signoff sim` glitch run of 2026-12-23 at ss and 6.4 GHz input with each major carry made on all eight phases of the output period: at the ckp bank's borrow from s = -32 to -31 the divider loses its count (design failures, section 1.6). The quadrature figures come from `signoff sim` quadrature runs of 2026-12-22 over six mismatch seeds with the same comparator, at 6.4 GHz input with 10 fF on each pin. Their trims come from an emulated calibration, not from the controller: a Python search of the adjuster code and duty trims reads the transistor averages of each seed and takes the comparator's threshold from a separate run of that seed's comparator. The model_check settling figures come from the same runs as the model figures. With the
comparator before it, the settling error at tt was 13.04%. The model_check settling run has the clock chain
behavioural and fitted at the corner, the detector and comparator on
transistors and the logic co-simulated; the comparison with a whole-transistor
settling run is not built. The model bench figures are from runs of 2026-12-22 (`make model C=tt`),
and the same CI run gave the same start-up and relock figures.
The logic bench runs once, since RTL simulation has no corner, and the
cases closed around the model take the gains fitted at tt. The block
figures below come from each block's own testbench at tt on 2026-12-21
(`make bench B=NAME C=tt`). The design review table gives the ss and ff
figures of the window_gap, adjuster_sweep, bank_carry and enable_timing
benches, and the other block benches were run at tt alone.

| Figure | tt | Limit | Run |
|---|---|---|---|
| Adjuster reach and mean step, range 3 (x8) at 3.2 GHz input | 31.6 ps, 0.51 ps | 20 ps, 1 ps | adjuster, schematic |
| Adjuster reach and mean step, range 2 (x4) | 60.2 ps, 0.96 ps | | adjuster, schematic |
| Falling-edge shift of ckp over the code | 3.9 ps | | adjuster, schematic |
| Least ckp/ckn window gap at the trimmed code, 3.2 GHz input, 45% and 55% duty | 3.81 ps, 19.5 ps | not negative | window_gap, schematic |
| Reversals over the code span at 6.4 GHz, range 3, 50% and 55% duty | 0 (span 62.6 ps), 0 | 0 | adjuster_sweep, schematic |
| Worst edge outside the settled times at a code carry, range 0 at 3.2 GHz and range 3 at 6.4 GHz | 44.2 ps, 7.4 ps | 2.5 ps (not met, listed) | bank_carry, schematic |
| Shortest output pulse and runts, enables toggled over the phase cycle at 3.2 GHz output | 50.6%, 0 | 40%, 0 | enable_timing, schematic |
| Enable retimer latency and supply power at 3.2 GHz output | 1.9 to 2.8 cycles, 18.5 uW | | enable_timing, schematic |
| Divider output at 6.4 and 3.2 GHz input | 3.200, 1.600 GHz | fin/2 | divider, schematic |
| Divider latch skew | 0.04 ps | | divider, schematic |
| Converter raw duty, trim reach, trim LSB | 50.51%, 48.21 to 52.51%, 0.286% | +-2%, +-2.25%, 0.3% | converter, schematic |
| Converter rising-edge shift over the trim span | -0.03 ps | | converter, schematic |
| Gate short pulses and edge errors through enable and park | 0, 0 | 0, 0 | gate, schematic |
| Gate output edges into 10 fF | 7.7 ps rise, 8.4 ps fall | | gate, schematic |
| Receiver delay, input capacitance | 10.4 ps, 0.62 fF | input under 3 fF | receiver, schematic |
| Balun CG against CS delay skew | -1.12 ps | +-3 ps budget | balun, schematic |
| Bias reference current, start-up from zero | 20.1 uA, 5.2 ns | | bias, schematic |
| Update divider output from a 3.2 GHz phase, false edges over 1 us holds | 100.0 MHz, 0 | fin/32, 0 | update_divider, schematic |
| XOR gain and asymmetry | 9.07 mV/ps, -0.18 ps | 0.2 ps budget | xor, schematic |
| Detector wrong pairs over 0.5 ps code steps | 0 | 0 | detector_step, schematic |
| Comparator wrong decisions at +-0.2 mV, delay | 0, 127 ps | | comparator, schematic (2026-12-22) |

The figure shows the run at tt. The adjuster value steps down from its
preset, and lock is asserted in the 12th update cycle on the first decision
against the last step. It is written by `tools/plot_loop.py` from the run's
`updates.csv`.

![Lock transient at tt](doc/lock_tt.png)

## Set-up and use

Two commands do all of the set-up on a fresh machine. The first runs the
whole generator on transistors at the typical corner, and the second runs
the tests.

```
make loop C=tt
make test
```

| Command | What it does |
|---|---|
| `make bench B=divider C=ss` | one block's testbench at one corner, through `signoff sim` |
| `make loop C=tt` | the whole generator on transistors with the controller co-simulated, from a preset 3.5 to 4 LSB off the lock code, 16 update cycles |
| `make test` | installs the Python packages pinned in `pyproject.toml`, then runs the measurement, model, ngspice and logic tests (pytest, cocotb on Icarus) |
| `make signoff` | `signoff run signoff/azuq.toml`, as CI runs it |
| `make model C=ss` | the model bench at one corner: block fits, start-up and relock from the fitted model |
| `make logic` | the controller's cocotb cases closed around the model fitted at tt, and the Icarus reset test |
| `make acquire`, `flow`, `wireload`, `datasheet` | not built yet; each exits non-zero |

## Registers

The register block sits on the 100 MHz reference clock. Each register is
16 bits wide, and the table gives the fields of each.

| Address | Name | Fields |
|---|---|---|
| 0x00 | CONTROL | 0 calibrate (write 1 to restart calibration), 1 preset valid, 3:2 forced gear (1 fast, 2 slow), 4 gate enable (no effect while a calibration runs or a preset loads), 11:8 settle cycles before each calibration decision, 15:12 enable mask of I, Q, Ib, Qb |
| 0x01 | PRESET_S | 6:0 adjuster value s, two's complement |
| 0x02 | PRESET_RANGE | 1:0 starve range |
| 0x03 | PRESET_TRIM | 15:0 trims of Qb, Ib, Q and I, four bits each |
| 0x04 | STATUS | 0 locked, 1 loss, 2 calibration failed, 3 calibration done, 4 fast gear, 5 monitor flag (write 1 to clear), 6 park, 7 calibration valid, 8 enables blocked after a loss |
| 0x05 | FREQUENCY | 8:0 update clocks counted over 128 reference cycles |
| 0x06 | LIVE_CODE | 6:0 adjuster value s, 9:8 starve range |
| 0x07 | LIVE_TRIM | 15:0 present trims, as PRESET_TRIM |

A calibration request and a preset write first shut the gates, whatever
CONTROL bit 4 says, and hold every code for four update cycles, so that the
closed enables have passed the retimer before a code moves. The gates
reopen on bit 4, or after lock when bit 4 is clear.

Note that the monitor is read only in the slow gear of a locked loop, in
one pair of each four-pair frame. Calibration, acquisition in the fast gear
and a forced fast gear never raise the monitor flag, so the flag covers
tracking alone.

Lock is asserted only on evidence of a null, which is a decision pair
against the last code step or a hold right after a step that the decisions
asked for. A comparator stuck at either level gives only holds, and never
locks.

A comparator offset turns into a dead zone of holds around the null,
because the chopped pair disagrees there. A code that starts inside it, as
a preset or a stored code at relock can, gives a hold with no step before
it, and the fast gear then searches the holds. The code walks up one LSB a
pair to the first too-high pair, jumps to the code below the holds, and
walks down to the first too-low pair. Lock is then asserted with s in the
middle of the holds, within one LSB of the null whatever the offset. The
walk turns after 8 codes on each side and starts again from the middle, so
a stuck comparator moves the code at most 8 LSB and never locks. Any other
decision ends the search, and the fast gear steps on it as usual.

## Sign-off

The project needs the `signoff` command, which is installed on this kind of
machine and is not part of the project. `signoff run signoff/azuq.toml`
runs every bench at the typical, slow and fast corners and holds each figure
to the specification. Only a last line of `SIGNOFF PASS` is a sign-off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, the project's list of rows, cells, faults and make
targets that are not met or not built yet, each with its reason. A row in
that list is still run and printed.

Three planted faults, each a patch in `tests/faults/` that sign-off
applies to a copy, must each fail a row.

| Fault | Slip | Row that fails |
|---|---|---|
| `lock_on_holds` | the controller counts holds toward lock, as before case L1 | `logic_failures` |
| `gate_latch_phase` | the gate's enable latch is clocked on the wrong phase | `review_enable_runts` |
| `latch_flavour` | one PMOS of the comparator latch is super-low threshold, an offset of 7 to 9 mV | `relock_time` (517 ns at tt, 554 ns at ss in `signoff sim` model runs of 2026-12-23 with the patch) |

## Layout of the repository

| Path | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit per leaf block, and the top level `azuq.sp` |
| `benches/` | ngspice testbenches, one per block, and the loop bench `loop.py` |
| `benches/behavioural/` | stand-ins of every block, used to close the loop before the transistors |
| `benches/cosim/` | the controller wrapper for d_cosim |
| `rtl/` | the controller, synthesisable SystemVerilog |
| `azuq/` | waveform measurements and ngspice runs, in Python |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest and cocotb tests; inputs the project writes are in `tests/cases/` |
| `doc/` | simulation cost, design review and design failures |
| `tools/` | the ngspice rate probe and the plot of the lock transient |
