.. ============================================================================
.. design_review.rst: review findings on the AZUQ plan and their cover
.. ============================================================================

1 Design review
===============

The plan was read before any circuit existed by reviewers with no part in
it, who worked concrete cases through it at the worst corner. A second
reading of the plan and the specification followed the first loop. Each
finding below holds for the plan as it was written. The fix is what the
design now carries, and the last column names the test or run that covers
it, or says that none does yet. Figures in that column are from the
schematic, at the corner that each names, in runs of 2026-12-21, and the
logic tests are RTL simulations in Icarus.

1.1 First reading
-----------------

The table lists the findings of the first reading, R1 to R10.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 3.2 GHz input with 45% or 55% duty, an adjuster that delays the
       whole waveform leaves ckp and ckn both high for up to 22 ps, so both
       latches are transparent and the divider loses count.
     - serious
     - The code moves only rising edges (starved pull-down, strong pull-up),
       so the clock windows can gap but never overlap.
     - ``window_gap`` bench: least gap at 45% and 55% input duty, each at
       its trimmed code, 3.81 and 19.5 ps at tt, 13.2 and 17.5 ps at ss,
       9.4 and 5.0 ps at ff. The chain range cases are not built yet.
   * - R2
     - At 6.4 GHz, 55% duty, ss, a complement code loads both starved nodes,
       and beyond mid-scale the slowed node misses the rail in the short
       phase, so more code gives less delay.
     - serious
     - Sign-magnitude code with the other side's bank empty, so every
       starved ramp starts from the rail.
     - ``adjuster_sweep`` bench at 6.4 GHz, 50% and 55% input duty: no
       reversal at tt, ss or ff (span 62.6, 100.2 and 58.3 ps at 50%).
       The chain sweep with mismatch is not built yet.
   * - R3
     - Slow transistors with low passives shrink the step to 0.4 of its fast
       value, so one setting reaches only 10 ps of the 22.1 ps needed.
     - serious
     - Two-bit starve range (x1, x2, x4, x8) picked by a coarse search.
     - ``adjuster`` bench: range 3 reaches 31.6 ps with 0.51 ps steps at
       tt, range 2 60.2 ps. Range 0 swallows the 3.2 GHz pulse at full code
       and is not usable. The crossing runs are not run yet.
   * - R4
     - Trims that move both edges shift rising edges, so the four spacings
       carry converter delay differences that no loop observes.
     - serious
     - Converter trims move only the falling edge, LSB 0.3%, Q trimmed
       against I.
     - ``converter`` bench: the rising edge moves -0.03 ps over the trim
       span at tt. The mismatch quadrature bench is not built yet.
   * - R5
     - With upd_clk and ref_clk both at 100 MHz and phase-aligned, a
       synchronised toggle reads at random and four equal samples park the
       outputs with the input present.
     - serious
     - A synchronised 2-bit Gray count, so no more than two equal samples
       follow each other while the clock runs.
     - Logic test of phase-aligned 100 MHz clocks over swept offsets, with
       a seeded edge spread (``tracking`` bench).
   * - R6
     - On return from loss, park is released while the frozen enables are
       still high, so outputs restart before lock with a short pulse.
     - serious
     - Loss sets a sticky bit that forces the enables low at the gates, and
       the update domain clears it by handshake after lock.
     - Logic tests of loss with the clock stopped high and low, and of its
       return (``tracking`` bench). The loss bench on transistors is not
       built yet.
   * - R7
     - The 50 to 54% duty step at 6.4 GHz needs 10 to 16 LSB, longer than
       the planned model check, and the plan had no way back to the fast
       gear.
     - serious
     - Register hold of either gear, a 450 ns check with preset codes, and
       lock loss on two same-way slow steps or a monitor flag.
     - Logic tests of gear hold, of lock loss on two same-way slow steps
       and on a monitor flag (``gear_hold`` bench). The model check is not
       built yet.
   * - R8
     - Trimming each mismatch seed through the RC averages takes 2 to 3
       CPU-hours a corner.
     - serious
     - Searches use ``.meas`` averages over four output periods, and the
       ngspice rate was measured before any bench was sized.
     - ``tools/rate_probe.py`` and the CPU of every bench at tt in the
       simulation cost note.
   * - R9
     - Tracking dithers across a major carry, and a break-before-make bank
       passes an extreme code while an edge is in flight.
     - moderate
     - Make-before-break bank drivers with slow turn-off ramps (but see
       case S2 below).
     - ``bank_carry`` bench (see S2). The ``glitch`` bench steps every
       adjacent code of range 3 both ways at 6.4 GHz input. At ss, with
       each major carry made on all eight phases, it finds 8 pulses under
       40% (least 19.35%) and 8 edge errors at the ckp bank's d5 borrow
       from s = -32 to -31, so row 4 is not met at ss (listed); at tt and
       ff it finds no pulse under 40% (``signoff sim`` runs of
       2026-12-23, schematic).
   * - R10
     - If the decision is registered an edge late, a pair takes three cycles
       and lock from 4 LSB needs 21 cycles.
     - moderate
     - Code on the rising edge, comparator on the falling edge, capture on
       the next rising edge.
     - ``loop`` bench: lock asserted in update cycle 16 at tt and ff and 14
       at ss, from 3.0 to 3.4 LSB off.

1.2 Second reading
------------------

The second reading found the cases below. None was simulated by the
reviewers.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The range search stops at the first range that nulls the skew present
       at calibration, so a later duty drift of 4% rails the code with 5 ps
       of error left, and tracking never changes the range.
     - serious
     - Calibration measures each range's step from the codes between the
       vhi and vlo crossings and keeps the finest range whose 63 codes cover
       22.1 ps. Calibration now takes up to 338 update cycles against the
       plan's 200, which stays a listed miss of the logic tests.
     - Logic tests of the range choice at 1.6 and 3.2 GHz output, with a
       later 6.25 ps duty step re-nulled by tracking.
   * - S2
     - Make-before-break drive of a binary bank passes through all 63 units
       at the 31 to 32 carry, delaying the edge by up to 18.6 ps for
       several output cycles at every dither step.
     - serious
     - Open. Pulsed latches that wrote each side's bank bits together just
       after that side's rising edge were tried and taken out again. They
       cut the carry excursion at range 0 from 44.2 ps to 0.12 ps at tt,
       but a code edge on the close of the pulse still latched a mixed word
       for one input cycle (15.7 ps at range 3). At ss and 6.4 GHz the code
       sweep gave three reversals at 50% and three at 55% duty, all at
       magnitudes of 44 and above, where the shortened clock high time
       ends the write pulse close to the starved node's rise (the suspected
       cause, not proven).
     - ``bank_carry`` bench, kept as the row ``review_bank_carry``: 31 to 32
       at 6.4 GHz and 15 to 16 at 3.2 GHz over eight code phases, worst edge
       outside the two settled times 44.2 ps at tt, 30.8 ps at ss and
       41.8 ps at ff, listed as not met.
   * - S3
     - Gate enables reach the phase latches with no timing against their
       clocks, so an enable edge just before a rising edge can pass a runt.
     - serious
     - A retimer passes each enable through two flip-flops on rising I and
       then one flip-flop clocked on its gate's falling edge, so the enable
       moves just after the gate latch opens. Park stays asynchronous.
     - ``enable_timing`` bench, 40 enable toggles at 3.2 GHz and 16 at
       1.6 GHz output: no runt and a least pulse of 50.4% to 51.0% at tt,
       ss and ff. Without the retimer a scan in 0.01 ps steps gave a 42.9%
       pulse at tt from an enable edge 11.31 ps ahead of the clock.
   * - S4
     - The dynamic update divider can leak to a false edge while the input
       is stopped, which looks like a returning clock.
     - serious
     - Keepers on the divider's dynamic nodes, and park released only after
       successive Gray-count changes.
     - ``update_divider`` bench: no false edge over 1 us holds high and low
       at tt, ss and ff. Park is released after two Gray-count changes, and
       a code can step only after a whole decision pair.
   * - S5
     - Start-up, relock and power have no figure, so a release could be cut
       with any of them missed.
     - moderate
     - Power is printed by the loop bench and held by its own row at tt.
       Start-up and relock wait for the model.
     - ``loop`` bench: 0.68 mW at tt against the 3 mW row
       (``power_typical``). Start-up and relock are listed as not built
       yet.
   * - S6
     - A loss before or during calibration can reopen the outputs with raw
       or half-searched trims.
     - serious
     - A calibration-valid flag, cleared by reset and set by completed
       calibration or preset codes; with it clear, a returning clock
       restarts calibration with the gates closed.
     - Logic test of a loss during calibration (``calibration`` bench).

1.3 Third reading
-----------------

The third reading took the first closed loop on transistors, with its
netlists, RTL, benches and CI run, and worked its cases as a designer would.
The table lists its findings, L1 to L12. Logic tests are cocotb benches on
Icarus, run on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A pair whose chopped decisions disagree is a hold, and holds counted
       toward lock. With the comparator stuck at 0 or at 1 the preset build
       asserted lock at update edge 8 with s still at its preset, and the
       loop bench could pass both lock rows with the loop open.
     - serious
     - Lock needs evidence of a null: a decision pair against the last
       code step, or a hold right after a step that the decisions asked
       for. A code inside the dead zone is searched for a decision on each
       side (L13), so a live detector still shows one there.
     - ``tracking`` logic bench: stuck at 0 and at 1, no lock in 40 update
       cycles while the search walks 8 codes each side; a preset inside a
       0.3 LSB dead zone locks.
       The fault ``lock_on_holds`` plants the old rule and the ``logic``
       bench fails on it. The ``loop`` bench now also needs the final code
       within 1 LSB of the chain-run lock code after a first step toward it.
   * - L2
     - The loop preset was the candidate nearest to 3 LSB, so it always lay
       3.0 to 3.5 LSB off.
     - serious
     - The preset is the integer 3.5 to 4 LSB off the lock code, and the
       bench prints the offset.
     - ``loop`` bench in the CI run of 2026-12-22 (schematic with logic):
       presets 3.63, 3.50 and 3.54 LSB off at tt, ss and ff, lock in update
       cycle 12 at each, each final code within 1 LSB of the lock code
       after a first step toward it.
   * - L3
     - Lock "held to the end" cannot fail in the loop bench, because the
       run ends 1.5 update cycles after lock.
     - moderate
     - Fixed. The model_check settling run starts in lock at the 50%
       lock code and must hold lock, with the code within 1 LSB, through
       a whole slow-gear frame before its duty step (row ``lock_hold``).
     - ``model_check`` bench (behavioural clock chain, transistor
       detector and comparator, co-simulated logic), ``signoff sim`` runs
       of 2026-12-22: held at tt, ss and ff.
   * - L4
     - The loop bench's code decode, lock judgement, residual window and
       power integral had no known-answer tests, and a reversed supply
       current would print a negative power that passes a maximum.
     - moderate
     - The arithmetic lives in ``azuq.loopcheck``, and a supply that takes
       power in is refused.
     - ``tests/test_loopcheck.py``: decode round trips and thresholds, lock
       rises late, drops and returns, first step away from the lock code,
       steady and windowed power, reversed current and empty windows.
   * - L5
     - ``enable_mask``, ``settle`` and ``gear_force`` crossed into the
       update domain through plain two-flop synchronisers, so a write from
       0011 to 1100 could show 1111 or 0000 for an update cycle, and ``en``
       mixed the reference-domain sticky bit with update-domain flops in
       logic with no register.
     - serious
     - ``settle`` and the forced gear cross as one word by request and
       acknowledge. ``en`` is a reference-clock register fed by the
       register block's own mask and gate enable and by ``gate_auto``
       through two flops, and the loss block clears it.
     - ``crossing`` logic bench with a seeded metastability model: phase
       and edge-spread sweeps of the three fields, written in both orders
       and in bursts, loss with the clock stopped high and low, and ``en``
       changing only on reference edges. On the old RTL 4 of its 7 cases
       fail.
   * - L6
     - The monitor runs only in the locked slow gear, so a forced fast gear
       and every acquisition never flag.
     - moderate
     - Stated in the register table of the README.
     - None, by design.
   * - L7
     - The pending list called the cocotb benches unbuilt, the calibration
       xfail blamed the range search alone, and CI checked for yosys, which
       nothing used, but not for the C++ compiler that the controller build
       needs.
     - style
     - Reasons corrected. 105 of the 323 update cycles of a calibration
       that starts with the clock wait for the first valid frequency count.
       CI checks for g++ and no longer for yosys.
     - ``calibration`` logic bench, which logs the wait of each case.
   * - L12
     - On a fresh machine ``make test`` failed, because pytest, scipy and
       cocotb come only from ``.ci/run``.
     - moderate
     - ``make test`` installs the packages pinned in ``pyproject.toml``
       first, and ``.ci/run`` calls it.
     - ``.ci/run`` on a clean clone.
   * - L8
     - The converter's rising edge is set by 2-fin devices driving about 90
       fins, and the trims move only falling edges, so I-to-Ib and Q-to-Qb
       rising mismatch reaches the pins uncorrected. With ``delvtrand`` on
       every converter device at 10 mV/sqrt(nfin) over six seeds the
       converter delay spread 0.84 ps sigma at tt and 1.16 ps at ss, about
       3.5 and 4.9 ps of I-to-Ib error at three sigma against 2.5 ps for
       the whole row.
     - serious
     - Open. The quadrature bench is built. With the first comparator its
       rows were set by that comparator's offset (28.06 ps at ss). With
       the self-timed StrongARM it gives 3.256 ps and 1.710% at ss, and no
       figure at tt and ff, where one seed stops the clock (L14). With the offset forced to
       zero on the same runs (a diagnostic outside the bench), I-to-Q
       stayed within 0.52 ps while Q-to-Ib and Ib-to-Qb reached 2.63 ps at
       tt and 3.21 ps at ff, and the seed statistic was 4.00 and 4.92 ps,
       so L8 alone still fails row 2. On the trial netlist of L14, the
       converter's line drivers and squarers at 8 fins (capacitors of 14
       to 112 fins, trim reach kept) cut the rising-edge sigma of
       ``Nan1`` from 0.37 to 0.18 ps per 5 mV at tt, and the quadrature
       bench gave 3.699, 2.687 and 4.592 ps at tt, ss and ff with every
       seed running (runs of 2026-12-23). The worst seeds reach 2.12,
       1.81 and 2.82 ps on the Ib side, more than the converter sigma
       left, so sizing alone does not meet row 2. A trim of the Ib and
       Qb rising edges is an architecture change and is not made.
     - ``quadrature`` bench, ``signoff sim`` runs of 2026-12-22 over 6
       seeds, schematic. Listed in ``signoff/pending``
       (``quadrature_error``, ``duty_cycle``).
   * - L9
     - The update divider's first stage loads I alone with about 0.5 fF,
       worth about 0.9 ps of fixed Q-to-Ib and Ib-to-Qb error at tt.
     - moderate
     - A dummy of the divider's clock input (one 4-fin PMOS and one 4-fin
       NMOS gate, drain, source and body on their own rail) loads Q, Ib and
       Qb. Edge charge at tt is 0.367 fC on each dummy against 0.339 to
       0.357 fC on I, so about 0.03 to 0.07 ps of error is left (estimate
       from the charge, not a loop result).
     - ``loop`` bench in the CI run of 2026-12-22 with the dummies: largest
       spacing error 0.30, 0.61 and 0.40 ps at tt, ss and ff in the last
       four update cycles, against 1.01, 2.21 and 1.04 ps without them.
   * - L10
     - The bank carry (S2) is still open at 44.2, 30.8 and 41.8 ps at tt,
       ss and ff. At ss a 30.8 ps excursion leaves a 125.4 ps pulse at
       3.2 GHz output, 40.1% of the period against 40%.
     - serious
     - Open after a third attempt. Each side's bank word, select
       included, was written by static master-slave flip-flops on that
       side's own rising clock edge, on a trial netlist. The carry
       excursion was 1.625, 15.286 and 1.47 ps at tt, ss and ff. At ss a
       code step lands in the flip-flops' sampling window at one of the
       eight phases and one cycle carries a mixed word. The flip-flops
       also doubled the falling-edge shift (7.2 ps at tt), cut the 45%
       window gap to 1.675 ps at tt, and lost the operating point of the
       adjuster sweep at ff, so they were not taken. Loading the bank
       only when two successive samples agree, or launching the code at
       a phase fixed against ckp and ckn, are the routes left.
     - ``bank_carry`` bench, row ``review_bank_carry``, listed. At 6.4 GHz
       input, where calibration takes range 3, the ``glitch`` bench gives
       least pulses of 45.82% and 46.52% at tt and ff at the d5 carries,
       each carry made at one clock phase (runs of 2026-12-23). At ss,
       with each major carry made on all eight phases, it gives 8 pulses
       under 40% (least 19.35%) and 8 edge errors at the ckp bank's d5
       borrow from s = -32 to -31, so row 4 is not met at ss (run of
       2026-12-23).
       The 40.1% estimate above is for range 0 at 3.2 GHz input, which
       calibration does not pick there.
   * - L11
     - A select change connects a 50 kohm ladder tap to about 37 fF still
       holding the last average, so about 11% of the step remains at the
       decision 5 ns later, about 0.5 ps of the window margin.
     - moderate
     - Fixed. Each tap now sees 12.5 kohm (the string draws 14 uA at tt),
       so at most 0.052, 0.077 and 0.037 mV is left at the first decision
       after a select change at tt, ss and ff, against steps of 15 to
       21 mV. The thresholds are unchanged (``ladder`` bench).
     - ``monitor`` bench, ``tap_residue_mv``, ``signoff sim`` runs of
       2026-12-22 over 6 seeds. The bench was not run with the old ladder,
       so the residue before the fix is the estimate above. With the
       self-timed StrongARM comparator the residue is 0.204, 0.245 and
       0.295 mV at tt, ss and ff (same day's runs).
1.4 Cases found while the rows were built
-----------------------------------------

L13 came from the model bench's tt gains run through the model with a
comparator offset added, as chopping turns it into a dead zone, L14
from the quadrature bench and L15 from the glitch bench. The table gives the cases.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L13
     - A comparator offset of 2 mV or more (0.44 ps of error at tt, with
       4.52 mV/ps of detector gain) makes a dead zone wider than one code
       step. Started at the lock code, the controller holds, probes one
       step, holds again inside the dead zone, and probes back, so a probe
       never gives evidence of a null and first lock is never reached in
       20000 clock edges. Relock with stored codes starts the same way. At
       1 mV relock takes 237 ns against 197 ns with no offset. The first
       comparator's offset under mismatch was -103 to +162 mV (quadrature
       bench, six seeds).
     - serious
     - Fixed. A code inside the dead zone gives a hold with no step before
       it, and the fast gear then searches the holds: up one LSB a pair to
       the first too-high pair, then down from below the holds to the first
       too-low pair, and lock with s in the middle of the holds. The walk
       turns after 8 codes each side, so a stuck comparator moves the code
       at most 8 LSB and never locks. The self-timed StrongARM's offset
       under mismatch is 2.42 to 2.45 mV as mean plus three sigma
       (quadrature bench).
     - Logic cases with 2, 3 and 5 mV dead zones, relock inside one, and
       the stuck comparator at each level. ``azuq/model.py`` with the
       ``model`` bench's tt gains of 2026-12-22 gives relock in 277, 357
       and 597 ns at 2, 5 and 10 mV of offset, and no lock from 19 mV.
       ``loop`` bench, ``signoff sim`` runs of 2026-12-23 with the new
       rule: lock in update cycle 12 at tt, ss and ff, residual 0.299,
       0.611 and 0.397 ps.
   * - L14
     - For one of six mismatch seeds at tt and ff, at 6.4 GHz input, the
       balun's bn output bottoms at 0.365 V and the ckp-side squaring
       inverter of the adjuster rises only to 0.22 V, so ckp stays low and
       the divider never toggles.
     - serious
     - Open. The cause is the bias as much as the inverter. Seed 3's
       mirror draws alone drop vbn from 0.398 to 0.349 V at tt, because
       5 mV on one 8-fin mirror device moves the reference current by
       18% (23% at ff), and the squaring inverter trips at 0.364 V in a
       DC sweep, below the balun's mid-swing. A bias with four times the
       fins and a quarter of ``Rgm``, with the squaring inverters on rvt
       and slvt (trip point 0.43 to 0.44 V), ran every seed at tt, ss
       and ff in the quadrature bench (runs of 2026-12-23 on a trial
       netlist), with the least ckp/ckn window gap at ff down to
       0.80 ps. The chain, loop, model_check and glitch benches were not
       run on that netlist, so it is not taken yet.
     - ``quadrature`` bench, ``failed_seeds``, ``signoff sim`` runs of
       2026-12-22 (seed 3 at tt and ff). The chain bench runs no mismatch.
   * - L15
     - With the gate enable bit of CONTROL set, the gates stay open through
       a recalibration, because calibration clears only the automatic
       enable. The range search then writes code jumps that reach the pins,
       and one jump of 124 codes gave a 38.47% pulse on I at tt.
     - moderate
     - Open. Calibration should hold the gates shut whatever the register
       says, or write the code in single steps while they are open.
     - A shortened ``glitch`` trial of 2026-12-23 (six code steps, one of
       them the 124-code jump). No row covers it; listed as
       ``review_recal_gate_enable``.
