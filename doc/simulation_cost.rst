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
at 3.2 GHz, at a 1 ps step over 2 ns (2083 time points). The table gives the
run on an otherwise idle machine, at the typical corner. With the other
cores busy the same probe gave 1.1 to 1.4 ms per point for 300 devices.

.. list-table::
   :header-rows: 1

   * - Devices
     - Time points per second
     - CPU per time point
     - Newton iterations per point
     - CPU per device evaluation
   * - 300
     - 840
     - 1.19 ms
     - 2.43
     - 1.46 us

The CPU of a run is therefore close to 1.5 us x devices x iterations x time
points. The plan had assumed 5 us per evaluation, so the measured rate is
about three times faster than planned.

1.2 Whole generator
-------------------

The top level holds 1038 BSIM-CMG devices. In the open-loop chain runs of
the loop bench it took about 4.5 ms of CPU per time point (3.4 iterations
per point). One chain run covers 10 ns from a cold start (the bias starts
from zero in 5 to 7 ns) and costs about 60 s, and the lock-code search
needs four or five of them, plus one at the preset code. The closed loop covers 179 ns, about 185,000
time points.

1.3 CPU of each bench
---------------------

The table gives the CPU of each bench at the typical corner, as measured by
``signoff sim`` runs of the first loop (user plus system time of signoff and
its ngspice runs).

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt (s)
   * - ``receiver``
     - 2
   * - ``balun``
     - 4
   * - ``adjuster``
     - 29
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
     - 49
   * - ``adjuster_sweep``
     - 57
   * - ``detector_step``
     - 117
   * - ``loop`` (chain runs, then the closed loop)
     - 1115 (307 + 808)

The loop bench runs at every corner in CI, and the three corners run in
parallel, so CI spends about 25 minutes of wall time on it. The block
benches are not run by ``signoff run``, because no row of the
specification reads their figures yet. The update divider bench is the
longest block bench because of its two 1 us holds at a 5 ps step.

