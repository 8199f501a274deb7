.. ============================================================================
.. failures.rst: design failures met, with cause and fix
.. ============================================================================

1 Design failures
=================

Each failure met while the generator was brought up is kept here with its
cause and its fix.

1.1 Benches and tools
---------------------

Controller outputs wider than 32 bits scrambled
   The first co-simulated controller drove bits 32 and up onto the wrong
   nets. The d_cosim shim that ngspice builds for Verilator tests a port
   bit with a 32-bit shift, so bit 32 reads bit 0. The controller's outputs
   are now split over two ports of 23 and 16 bits.

Controller ports in an unexpected order
   vlnggen lists a model's ports by storage size (16-bit ports ahead of
   32-bit ones), not in declaration order. The loop bench reads the order
   back from the generated header and fails on any port it does not
   expect.

Picosecond comparisons passing by default
   A worst quadrature error of 3 ps passed a 4 ps test, because
   ``pytest.approx`` with only a relative bound still allows 1e-12 of
   absolute error. Every comparison in seconds now sets its own absolute
   tolerance.

Hysteresis test too weak to fail
   Hysteresis applied on one side only, and edges timed at the first rather
   than the last threshold crossing, both passed, because the test ripple
   was smaller than half the band. Exact-value tests for runts, dips and
   last-crossing timing were added.

Failed measure reported as a generic error
   ngspice prints an ``Error:`` line for a failed ``meas`` too, and that
   check ran first, so the message never named the measure. Measures are
   now checked before error lines.

Bench step spacing kept from the old period
   A bench that changed its period with ``alterparam`` kept its code steps
   at the old spacing, so its range-0 figures meant nothing. The number of
   cycles a step is now a parameter of its own.

Pulse count check stricter than the stimulus
   The enable bench first expected eight output pulses a toggle, but its
   shortest bursts give six, so good runs aborted. It now asks for five.

Planted fault judged by a refused fit
   The first circuit fault made both detector average capacitors ten times
   too large. The model bench then refused its two-pole fit, so startup_us
   had no value at any corner, and the sign-off fault check failed the
   fault, because it needs a row that goes from a pass to a failing
   figure. The fault was replaced by a slip whose row is measured (the
   gate's enable latch on the wrong clock phase, 80 runts at tt in the
   enable timing bench).

Phase averages loading the converters at start-up
   The quadrature bench's RC averages started at 0 V, and the current into
   their input resistors loaded the converter and XOR outputs for several
   ns, so the phase duty read about 1.1% low at 2 ns. Both poles of every
   average are now preset to mid-supply with ``.ic``.

Offset loop judged too early
   The quadrature bench's comparator offset loop first ran its integrator
   on the comparator's power-up state and spent 20 mV of reach the wrong
   way, and its check wanted two rising decisions in 30 ns. Converging
   loops and offsets above +70 mV were reported as stuck. The integrator
   now starts at the first decision with 280 mV of reach, and the last six
   decisions must hold the level within 3 mV with at least two changes.

Loop bench timed out in CI
   The first loop bench needed 1115 s of CPU at tt here and had not
   finished after 60 minutes on the two-core CI machine. The loop now runs
   at a 2 ps largest step, the chain runs read several codes each, and the
   time-out allows for that machine.

Last enabled window of the glitch bench empty
   The first short trial of the glitch bench stopped 5.382 periods after
   the last enable toggle. The gate's transition window takes 4.5 of those
   periods, so the last settled window held no output slot and the window
   check failed. The run now goes on two periods longer.

Edge count blind to a swallowed edge
   A count of edges over a window compares totals, so a missing pulse and
   an extra one in the same window cancel. The glitch bench counts edges
   slot by slot, one input period each shifted by the phase's own delay,
   and a test holds that case.

Model rows out of reach of an update divider slip
   A circuit fault for the start-up and relock rows was first sought in
   the update divider. Six one-net slips on its second stage either
   stalled it, which the model bench refuses as no division, or left a
   division of 16 or 32, because a TSPC stage cannot divide by more than
   two through one wrong net. Above a division of 64 the update period at
   1.6 GHz output exceeds the loss detector's four reference cycles, so
   the outputs park and the model reaches no start-up. At 64 the model
   gives 7.27 us and 356 ns, both passing. The fault was aimed at the
   comparator's offset instead, which the relock time follows.

Comparator offset search too narrow
   The model bench searched the comparator threshold over +-1 mV, below
   the 2.4 mV that the quadrature bench gives as mean plus three sigma,
   and stopped the bench on any offset beyond it. Where the fine search
   finds no turn, a 2 mV ramp from -32 to +32 mV now brackets the
   threshold and the fine search is repeated around it.

Two runs no shorter than the whole loop
   The specification's two runs for the closed loop (a settling run with
   fitted stand-ins and ten update cycles on transistors in lock) were
   built and locked at every corner, but took 2716 to 2792 CPU s a corner
   against 2696 to 2986 s for the whole loop. The controller has no
   preset lock state, so the run on transistors still needs the 8 ns
   start-up and 11.5 update cycles. The whole loop was kept in CI.

Slot end past the printed stop time
   In that two-run bench the last slot's end, computed in floating point,
   lay just past the stop time that the deck prints to six digits, so the
   window average refused it. Slot ends are rounded as the deck prints
   them.

1.2 Clock path
--------------

Floating bank node in the adjuster
   The operating point diverged on a capacitor node behind an off PMOS bank
   switch. An NMOS on each switch gate now grounds the capacitor while the
   switch is off.

Singular matrix from dummy gate loads
   PMOS dummies with drain, source and bulk all on vdd made the matrix
   singular at ff. They were removed, so the bank switches' turn-off ramps
   are no longer equal across bits.

Newton start at ff on range 3
   The default operating-point iteration hit a NaN with the adjuster at ff.
   Its benches run with ``.options noopiter``.

ckp and ckn windows overlapping at code 0
   The first chain run showed both clocks high for about 10 ps, because the
   balun swings down only to about 0.2 V and the starved switch stayed half
   on against the pull-up. Each side now has a squaring inverter, fed from
   the opposite balun output so that ckp stays in phase with inp.

Slow receiver fall at ss
   The receiver's output carries the balun's common-gate current, so its
   fall at ss took 25.7 ps. The pull-down was doubled to 20 fins (8.7 ps).

Unequal balun swings
   The common-gate side swung about 25% less than the common-source side,
   because its source sits above vss. The common-gate device was widened
   from 12 to 18 fins.

Subcircuit input tied to node 0
   A subcircuit input tied straight to node 0, with a capacitor inside,
   gave a wrong operating point. Benches drive every control input through
   a source.

Divider stopped dividing at ss
   The tail-less latches are ratioed, and with 8-fin loads against 4-fin
   pairs and 8-fin clock switches a held state reached only 0.21 V at ss, so
   the ring settled with ip equal to in. Pairs are now 6 fins, switches 12
   and loads 6 (3 x Iref), which holds at least 0.46 V at ss and at the
   worse passive crossing.

Balanced divider ring in a noiseless simulation
   The symmetric ring can stay balanced forever when nothing is random. One
   off 1-fin device leaks from qn to break the tie. A clock-coupled kick did
   not help.

Floating trim switch nodes in the converter
   The converter's operating point failed at ff on floating nodes of its
   switched trim bank. Each bit is now a pair of MOS capacitors whose
   channels are driven by the bit itself.

Converter trim moving the rising edge
   A resistor ladder in the pull-up either moved the rising edge by 6.8 ps
   over the code or, rearranged, lost its range to charge sharing. A fixed
   replica line now gives the rise and the trimmed line the fall, through a
   selector, and the rising edge moves less than 0.05 ps.

Trim bit drivers bouncing
   One-fin drivers of the upper trim bits bounced under the bank load. They
   were enlarged, with identical drivers in the replica line.

Vectors lost between transient runs
   ngspice drops the vectors of one ``tran`` when the next starts, so
   benches that step a code carry their results in ``set`` variables.

Dynamic bank-bit flip-flops with no operating point
   The first retimed bank used TSPC flip-flops, whose dynamic nodes float
   at DC, and the operating point failed at tt. Static latches replaced
   them.

Clocked-inverter latch floating at cold ff
   A clocked-inverter latch left a node between two off devices while it
   held, and the operating point failed at ff and -40 C. The bank latches
   pass data through transmission gates, with the feedback on at DC.

Largest bank bit missed by the write pulse
   The first write pulse reached the latches 20 ps after ckp through two
   inverters, and one-fin latches drove the 16-fin bit-5 driver, so bit 5
   was not written within the pulse. The pulse now comes straight from its
   NOR gate, and the pass gates are sized to each driver.

Window gap bisection misled by start-up
   With the pulsed bank latches, which power up in a random state, some
   window_gap passes timed a divider start-up crossing and the bisection
   went the wrong way. The divider supply now ramps after the operating
   point, as in the adjuster sweep.

Pulsed bank latches not monotonic at ss
   The pulsed latches written just after each side's rising edge removed
   the long carry excursion, but at ss and 6.4 GHz the code sweep gave
   three reversals at each of 50% and 55% duty, at magnitudes of 44 and
   above. Feeding each latch back from its own small inverter instead of
   the switch gate fixed the operating point of the adjuster bench at ss,
   not the reversals. The latches were taken out and the make-before-break
   drivers restored, so the carry case stays open.

Flopped bank words capture a mixed word at ss
   Static flip-flops on each side's rising edge, written as a third
   attempt at the bank carry, load the whole bank while the starved node
   rests and left 0.015 ps at range 3 at tt and ff. At ss one of the
   bank_carry bench's eight code phases lands in the sampling window, and
   bits 0 to 4 rising and bit 5 falling reach the flip-flops at different
   times, so one cycle carries a mixed word (15.3 ps). The update clock
   lags the I rise by 172, 215.5 and 150 ps at tt, ss and ff, so at
   6.4 GHz no fixed sample edge clears both sides at every corner. The
   adjuster sweep at ff lost its operating point at s = -8, and the
   falling-edge shift doubled to 7.2 ps at tt. The flip-flops were not
   taken, and the carry case stays open with the make-before-break
   drivers.

Adjuster sweep timing start-up crossings at ss
   The sweep took the second I rise, which at ss is still a start-up
   crossing of the divider that no code moves. It now takes the third, and
   runs at 55% as well as 50% input duty.

Enable flip-flops stuck mid-rail
   The first retimer flip-flops had lvt keepers at 40 nm against one-fin
   switches, so writes stalled near 0.45 V and the gates stayed open.
   Longer rvt keepers (100 nm) with two-fin switches and drivers fixed it.

Range 0 swallows the clock at 6.4 GHz
   At tt and ff the coarsest starve range loses the ckp or ckn pulse at 16
   codes and beyond at 6.4 GHz input, so the model bench marks it unusable
   there, and the model's range choice skips it. Calibration never reaches
   range 0 at that frequency, since range 1 already covers 110 ps.

Divider double toggle without its load
   At ss the chain bench found the divider toggling twice a period at
   s = -61 to -63 when it drove no converters, with ckp and ckn both above
   mid-swing for 5 to 12 ps. With the four converters on its outputs it
   divides correctly, so the chain bench reads every figure with them. The
   adjuster, adjuster_sweep and window_gap benches still run the divider
   unloaded.

Clock stopped under mismatch at 6.4 GHz
   For one of six mismatch seeds at tt and ff, the balun's bn output
   bottoms at 0.365 V and the ckp-side squaring inverter of the adjuster
   rises only to 0.22 V, so ckp stays low and the divider never toggles
   (quadrature bench). The chain bench has no mismatch and never showed
   it. Not fixed yet. Lowering the squaring trip point or raising the
   balun swing are the routes.

1.3 Bias and update clock
-------------------------

Clock stop under mismatch
   The constant-gm bias used 8-fin mirrors and a 2-fin reference device,
   so 5 mV on one mirror device moved the reference current by 18% at tt
   and 23% at ff. One mismatch seed lost 38% of the balun current, bn
   bottomed at 0.325 V, and the adjuster's squaring inverter, which trips
   at 0.364 V rather than at the balun's mid-swing, left ckp stopped at
   6.4 GHz input. A bias at four times the fins with a quarter of Rgm, and
   the squaring inverters on rvt and slvt (trip point 0.43 to 0.44 V), ran
   every seed on a trial netlist. Scaling the core without the start-up
   devices sent one mismatched operating point to NaN, so those scale
   too. The trial is not taken yet (design review, case L14).

Bias current moving with the supply
   A core built from the 20 nm contract devices moved Iref by about 25% per
   100 mV at ss, because the non-diode device had only 0.12 V of drain
   margin. The core now uses 40 nm devices with 8-fin PMOS and copies its
   current into the contract diodes.

Update divider stalled by its keeper
   A keeper on the TSPC input node, gated by the output, discharged that
   node at the clock edge before the next node could evaluate, and stalled
   the first stage (and the second at ff). The input-node keeper was
   removed. Keepers on node b and on each stage output hold for 1 us at
   every corner.

Divider stage stalled after a long clock phase
   Divider stages pasted after stage 5 (tried as a planted fault) stalled
   once their clock period reached 20 ns. During the 10 ns low phase the
   node-b keeper charges node y to about 0.62 V (tt), and at the next
   rising edge it pulls b low before the output can evaluate. Stage 5 of
   the product sees at most a 10 ns period (I at 1.6 GHz divided by 16),
   where the update divider bench divides correctly at every corner, so
   the design is unchanged. The margin is a factor of two in period.

No operating point with rvt keepers
   With rvt keepers the operating point came out NaN. The keepers are lvt
   devices of 80 nm, two in series.

No operating point for the whole generator
   The dynamic nodes of the update divider and the converter trim
   capacitors have no DC path, so gmin and source stepping failed on the
   whole deck. Whole-generator decks run with ``.options rshunt=1e9``. The
   shunt draws 0.7 nA from a node at vdd, which only matters on a stopped
   clock, so a deck that holds dynamic nodes for microseconds must not use
   it.

1.4 Error detector
------------------

Comparator that never decided
   A StrongARM that sampled its inputs onto the input-pair gates, with a
   clocked tail, never decided. The tail node fell 0.47 V when it fired and
   the floating gates followed it to -0.1 V. The tail was removed and the
   clock switches placed between the pair's drains and the latch, which cut
   the kickback from 378 mV to 3 mV peak to peak.

Comparison operators in ngspice control scripts
   ``a > b`` in the control language returns an operand, not a truth value,
   and ``sgn`` does not exist. A failed ``let`` left ``wrong_decisions = 0``
   with exit code 0. The count now uses ``floor()`` arithmetic and a failing
   case proves that it can fail.

XOR level offset
   The XOR average sat 9.7 mV high at tt because its rise and fall delays
   differed. The core's rail-side PMOS went to 2 fins and the output stage
   to 8 PMOS against 6 NMOS fins, which gives 350.0 mV.

First decision of a pair remembering the last code
   The first decision after a code step still carried 43% of the step,
   because the comparator's input capacitance roughly doubled the averages'
   output capacitance. The swap moves about 37 fF of comparator input
   between the two averages at every decision, which pulls the other way,
   and the two balanced only at tt (+27% of a step at ss). The averages'
   capacitors were halved (C1 = tau/40k, R2 = 30k, C2 = tau/60k), which
   keeps the history within 10% of a step at every corner. The second
   decision of each pair was clean throughout, so no pair stepped the wrong
   way in the detector bench.

Averaging run too short at ss
   At ss the 3 ns average needed more than the 50 ns run, and its measure
   failed (and was caught). The run is now 75 ns.

Comparator offset under mismatch
   The monitor bench, with delvtrand on every device over six seeds, missed
   11 or 12 of its 12 flags at each corner with 0 false flags. Run alone
   across +-30 mV, the comparator's offset over seven seeds was -23, below
   -30, above +30, above +30, -23, below -30 and +9 mV. The clock-switch
   pair and the 4-fin precharge devices dominate it, while the sizing
   comment covers only the input pair (0.56 mV). Chopping turns such an
   offset into a dead zone of about +-3 ps, which holds the monitor's
   pairs and would hold the quadrature loop too. The quadrature bench later
   found -103 to +162 mV over its six seeds, enough to rail every duty trim.
   Fixed by the StrongARM below.

Comparator pair in triode
   With the pair's sources on vss and the clock switches above it, the pair
   drains sat at 0 V at the firing edge and the pair had almost no gain. At
   tt a 10 mV shift on a clock switch or a latch device moved the decision
   by more than 64 mV, and one on a 4-fin precharge device by 27 mV. The
   comparator is now a StrongARM with a clocked tail and precharged pair
   drains. The pair refers latch NMOS mismatch at 0.27 and latch PMOS
   mismatch at 0.16 of its value to the input, for 0.44 mV sigma over six
   seeds at tt.

Tail kick through unequal source impedances
   With a clocked tail the pair draws its channel charge from both inputs at
   the firing edge. The XOR average recovers more slowly than the ladder
   tap, so the kick read as 8 mV of offset at tt. An 8-fin bleed keeps the
   pair conducting during reset and leaves 0.5 mV, for 250 uA at tt while
   the comparator is in reset.

Precharge kick left on the average
   With the reset at the rising clock, the precharge edge kicked both inputs
   5 ns before the next decision, and the kick was still decaying through
   the average, so the monitor read the XOR side 4 to 6 ps high. The reset
   is now self-timed from the decision, so the two kicks nearly cancel and
   0.007 mV is left 10 ps before the next firing.

Monitor margin without the comparator
   The monitor's margin is the input difference alone. It stayed positive
   through 12 missed flags, and its seed statistic printed below every
   margin in the table. The bench now counts decisions that go against
   their margin and prints the least margin beside the statistic.

1.5 Controller
--------------

Aligned-clock loss test that could not fail
   With exactly aligned reference and update edges, the loss test passed
   even with a two-sample idle limit or a plain toggle planted in place of
   the Gray count. A seeded spread of 300 ps on the update-clock edges makes
   it catch both.

Lock dropped after it was gained
   The last slow-gear step from before a lock counted toward the two
   same-way steps that drop lock. The step history and vote are now cleared
   when lock is gained.

Calibration near its cycle budget
   Rail checks after every search pushed the longest calibration toward
   200 update cycles. Only a trim that ends at 0 now gets a check, because
   every other rail value was the last trial measured.

First frequency count read short
   With the range chosen from the measured step, every calibration at
   3.2 GHz output waited for a frequency count, because the count window
   runs from reset and a partial first window reads low. The count is
   marked valid only after park has been low for 256 reference cycles, and
   the sequencer waits for it only at its first window test.

Gates shut at a preset start
   With preset codes the gates first opened only at lock, so the outputs
   were still gated in the last update cycles of the loop bench. Preset
   codes now stand in for a finished calibration and the gates open at the
   first tracking pair.

Lock never asserted at ff
   With the enable retimer the ff null sat within 0.1 LSB of a code
   (s = 7.10 with the pulsed bank latches, 7.03 without them). The
   detector's reading lags a code step by about that much, so tracking
   circled over s = 6, 7 and 8, and the rule of three pairs with no two
   steps in one direction did not fire within the 16 update cycles. Only a
   third step in one direction now counts against lock (and drops it in a
   forced fast gear). The ff loop circles the same way and locks in the
   16th update cycle, and a logic test with a lagging detector does the
   same where the old rule had not locked after 16 cycles.

Lock asserted with a dead detector
   A pair whose chopped decisions disagree is a hold, and the lock counter
   took holds as pairs with no third step one way. With the comparator
   output stuck at either level every pair holds, so lock was asserted
   after three pairs with the code still at its preset. Lock now needs
   evidence of a null, which is a decision pair against the last code step
   or a hold right after a step that the decisions asked for. Logic tests
   with the comparator stuck at 0 and at 1 run 40 update cycles without
   lock.

Lock never reached inside a comparator dead zone
   Chopping turns a comparator offset into a band of holds around the
   null. A code started inside it held, moved one LSB, held again and moved
   back, so it never gave evidence of a null (model at tt, 2 mV). A hold
   with no step before it now starts a search for a too-high pair above
   the holds and a too-low pair below them, and lock is taken in the
   middle of the holds. The walk turns 8 codes from its start on each
   side, so a stuck comparator still never locks.

Codes moved with the gates open
   A calibration request left ``en`` open through the whole calibration
   when the gate-enable bit was set, and with it clear the first jump of
   the codes came on the same update edge that cleared the sequencer's
   gate, before ``en`` fell. A preset write never shut the gates at all,
   so a jump of s from 14 to -62 after a calibration reached the pins
   (Icarus, gates bench). A calibration start or a preset write now shuts
   the gates whatever the enable bit says, holds every code for four
   update cycles while the shut enables cross to the reference clock and
   pass the retimer, and only then moves a code. Gates that have been shut
   that long already, as during a calibration, need no wait.

Gates reopened after two losses without lock
   The sticky enable block cleared when the returned token equalled the
   loss toggle, and the token moved only under lock, so a second loss
   before relock brought the two back into agreement and the gates opened
   as park was released (Icarus, 1.6 GHz output). A first repair that
   toggled the token at each relock let a lock taken in the first two
   update cycles after the return, before the update domain had seen the
   second loss, clear the block. The token is now turned away from the
   toggle at each loss and brought back only by lock seen low and then
   high after it, and the block clears on a token that has differed since
   the latest loss and now agrees. Park after a loss waits for a third
   count change, so the update domain has taken every loss toggle before
   another loss can be declared.

Frequency count read four high
   The Gray count was decoded from a binary counter ahead of its
   synchroniser, so on the step from 01 to 10 it could pass through a third
   value, and a captured glitch counted +5 for +1. On the gate netlist with
   flops that change in random order the 100 MHz window read 155 to 164
   for 128. The Gray count now has its own flip-flops.

1.6 Output glitches
-------------------

Divider count lost at a d5 borrow at ss
   With each major carry made on all eight phases of the output period,
   the glitch bench at ss and 6.4 GHz input found I and Ib pulses of 19.35%
   and 19.58% of the period, with two edge errors on every phase, at the
   ckp bank's borrow from s = -32 to -31 launched 0.55 of a period after
   the I rise (``signoff sim`` glitch run of 2026-12-23, schematic). The
   other six phases of that borrow, every phase of the carry the other way
   and both directions on the ckn bank gave 43.7% or more. A shorter run
   of the same deck with the divider and adjuster nodes saved, and the
   borrow launched 0.12 of a period after the I rise, failed the same way
   and shows the cause. The borrow turns bits
   0 to 4 on at once, and each capacitor, grounded while its switch was
   off, shares its charge with the starved node when the switch closes. The
   node's rise is delayed, so the ckp falling edge came 14 ps late, the ckp
   and ckn high windows overlapped by 19 ps against 5 ps before, and both
   latches were transparent together. Q fell and rose again within 24 ps,
   I made one extra toggle, and the divider continued in the opposite
   phase. The code is meant never to move the falling edge, and
   at tt and ff the same borrow leaves 45.7% and more. Not fixed. Holding
   each idle capacitor at the level it takes when connected (vdd rather
   than ground), or launching the code at a phase fixed against ckp, are
   the routes left, and neither has been tried.
