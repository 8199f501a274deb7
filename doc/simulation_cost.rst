.. ============================================================================
.. simulation_cost.rst: ngspice rate on ASAP7 and the CPU of each bench
.. ============================================================================

1 Simulation cost
=================

Every bench was sized from ngspice's measured rate on this machine before
it was written. ngspice runs single-threaded (``set num_threads=1``), with
BSIM-CMG loaded through OSDI, trap integration and a 1 ps maximum step.

1.1 Rate
--------

``tools/rate_probe.py`` times a transient of inverter chains that all switch
at 3.2 GHz, at a 1 ps step over 2 ns (2083 time points, 2.43 Newton
iterations a point). Machines of one kind differ widely in this rate, so
every CPU figure below names the machine by its probe figure, and CI prints
the probe first. The table gives the probe on two machines, each otherwise
idle.

.. list-table::
   :header-rows: 1

   * - Run
     - Devices
     - CPU per time point
     - CPU per device evaluation
   * - 2026-12-21, first machine
     - 300
     - 1.19 ms
     - 1.46 us
   * - 2026-12-22, second machine
     - 150, 300, 500
     - 1.61, 3.25, 5.94 ms
     - 4.43, 4.46, 4.90 us

The CPU of a run is therefore close to the probe figure x devices x
iterations x time points. The second machine is about three times slower
than the first, and every bench on it is sized at 4.5 us.

1.2 Whole generator
-------------------

The top level holds 1214 BSIM-CMG devices. The loop bench runs it with a
2 ps largest step, about 78 points an input period at 6.4 GHz. Against a
1 ps step, a 10 ns chain run gave the same XOR less XNOR reading within
0.04 ps of spacing for 62% of the CPU, and the whole loop at tt gave the
same lock cycle, a residual of 1.526 ps against 1.527 ps and the same
power (loop bench on the schematic of the first generator, without the
enable retimer, 2026-12-21). A 3 ps step moved the lock code found by the chain runs by 0.8 LSB and
was not taken.

A 3 ps step in the closed loop alone, with the chain runs kept at 2 ps, was
tried on the present generator at tt (``signoff sim`` loop runs of
2026-12-22, both on the schematic). It gave the same code at every update
cycle and lock in cycle 12, but every spacing error read 0.16 to 0.25 ps
lower and the residual was 0.189 ps against 0.299 ps. It saved 17% of the
bench's CPU (2285 s against 2753 s), and was not taken, because the error
is up to half an LSB of the adjuster.

The lock-code search reads several codes in one run. The first code holds
through the 10 ns start-up (the bias starts from zero in 5 to 7 ns), and
each later code holds for 2.5 ns, of which the last four output periods
are averaged. Two runs (s = 0 and +-16, then the two codes around the
secant estimate and both preset candidates) usually find the pair, and a
third is needed where the first estimate misses. The closed loop covers
183 ns, about 105,000 time points.

1.3 CPU of each bench
---------------------

The table gives the CPU of each bench at the typical corner, as measured by
``signoff sim`` runs of 2026-12-21 on the schematic (user plus system time
of signoff and its ngspice runs). The loop figure is from the run with the enable retimer and the
present lock rule, with three corners and other benches sharing the
machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt (s)
   * - ``receiver``
     - 2
   * - ``balun``
     - 4
   * - ``adjuster``
     - 18
   * - ``divider``
     - 45
   * - ``bias``
     - 18
   * - ``converter``
     - 23
   * - ``gate``
     - 13
   * - ``xor``
     - 4
   * - ``average``
     - 3
   * - ``ladder``
     - 1
   * - ``mux``
     - 26
   * - ``comparator``
     - 25
   * - ``update_divider``
     - 120
   * - ``window_gap``
     - 38
   * - ``adjuster_sweep`` (50% and 55% duty)
     - 103
   * - ``detector_step``
     - 117
   * - ``bank_carry``
     - 31
   * - ``enable_timing``
     - 70
   * - ``loop`` (chain runs, then the closed loop)
     - 793 (124 + 669)

The loop took 767 s at ss and 850 s at ff in the same runs. Each run shared
the machine with seven other simulations.

On the second machine (4.4 to 4.9 us a device evaluation) the benches that
sign-off runs took the CPU in the table below, from the CI run of commit
ab849d9 on 2026-12-22 for the loop and from ``signoff sim`` runs of the same
day for the others. The model_check row is user time of one ``signoff sim``
run a corner, and about 4 CPU-minutes of each is the model bench's own fit.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
   * - ``loop`` (chain runs included)
     - 3396 (518)
     - 3253 (508)
     - 3543 (550)
   * - ``model``
     - 195
     - 193
     - 196
   * - ``logic`` (one run, no corner)
     - about 22
     -
     -
   * - ``chain``
     - 841
     - 738
     - 948
   * - ``monitor`` (six seeds)
     - 1052 to 1129
     - 1021 to 1121
     - 962 to 1025
   * - ``model_check`` (settling run with behavioural clock chain)
     - 1673
     - 1584
     - 1664

The runs of 2026-12-22 with the self-timed StrongARM comparator, the
quadrature bench and the update divider's division gave the CPU in the
next table (``signoff sim`` runs on the second machine, shared with up to
eight other simulations, so with no probe figure of their own). The
quadrature figures are from its first runs, with the comparator before.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
   * - ``loop`` (chain runs included)
     - 2775 (405)
     - 2696 (388)
     - 2986 (421)
   * - ``monitor`` (six seeds)
     - 1046
     - 1075
     - 1045
   * - ``quadrature`` (six seeds)
     - 1186
     - 1325
     - 1143
   * - ``model`` block fits, and the division run alone
     - 194, 47
     -
     -
   * - ``model_check`` (settling run with behavioural clock chain)
     - 1912
     - 1896
     - 1987
   * - ``enable_timing`` with the gate latch fault
     - 313
     -
     -

The runs of 2026-12-23 gave the CPU in the next table (``signoff sim``
runs on the second machine, shared with up to twelve other simulations;
a rate probe taken beside them gave 4.3 to 5.0 us a device evaluation).
The glitch bench is one transient of 101.55 ns (60,248 time points at a
2 ps largest step), of which the code sweep takes 72 ns, the trim steps
13 ns and the enable toggles 16 ns. The two-run loop and the quadrature
runs on the trial netlist of case L14 are not part of CI.

.. list-table::
   :header-rows: 1

   * - Run
     - tt (s)
     - ss (s)
     - ff (s)
   * - ``glitch`` (ngspice alone)
     - 1073
     - 1030
     - 1096
   * - Two-run loop: chain runs, run in lock, stand-in fits, settling run
     - 456, 1869, 52, 415
     - 472, 1773, 51, 420
     - 474, 1837, 59, 403
   * - ``quadrature`` on the trial netlist of case L14 (six seeds)
     - 1376
     - 1355
     - 1434
   * - ``model`` with a divider stage slip (division 16)
     - 279
     -
     -
   * - ``loop`` with the dead-zone search (chain runs included)
     - 3337
     - 3098
     - 3325
   * - ``model`` with the dead-zone search
     - 302
     - 280
     - 294
   * - ``model`` with the ``latch_flavour`` fault
     - 358 (fits)
     - 363 (fits)
     -
   * - ``model_check`` with the dead-zone search
     - 1945
     - 1710
     - 1811

1.4 CI time
-----------

The whole ``.ci/run`` on a fresh clone of commit ab849d9, with an empty
HOME, took 65.8 minutes of wall time on the second machine with its 8
cores (208.8 CPU-minutes of user time). Other simulations shared the
machine during that run, and its rate probe gave 4.81, 5.17 and 8.09 us a
device evaluation for 150, 300 and 500 devices. The three loop corners run
side by side and set the wall time, at about 56 to 59 CPU-minutes each.

The whole ``.ci/run`` on a fresh clone of commit 6a06eb5 (with the
quadrature bench, the self-timed comparator and the gate latch fault),
with an empty HOME, took 93.2 minutes of wall time on the same 8 cores and
450.3 CPU-minutes of user time, and ended SIGNOFF OPEN. Six other
simulations shared the machine for its first 35 minutes. Its rate probe
gave 3.99, 4.60 and 4.28 us a device evaluation for 150, 300 and 500
devices. The spec check took 5214 s and the fault check 327 s.

The whole ``.ci/run`` on a fresh clone of commit 8096534 (with the
glitch bench, the dead-zone search and the ``latch_flavour`` fault), with
an empty HOME, took 108.2 minutes of wall time on the same 8 cores and
611.8 CPU-minutes of user time, and ended SIGNOFF OPEN with the spec
check at 19 of 33 items (5671 s) and the fault check at 3 of 3 (760 s).
Four verification runs shared the machine for its first 7 minutes. Its
rate probe gave 4.00, 4.81 and 5.36 us a device evaluation for 150, 300
and 500 devices. The three loop corners started about 30 minutes into
the spec check and ran 52 to 55 minutes each, so they set the wall time.

The run was not repeated pinned to two cores. At this rate two cores would
need at least the three loop corners two at a time, about two hours for the
loop alone, so CI does not land within 120 minutes on a two-core machine of
this rate. The bar of 45 minutes on eight cores is missed too. Both stand
in ``signoff/pending`` until the two-run scheme replaces the long closed
loop.
