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
