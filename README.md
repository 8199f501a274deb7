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
comparator measure the error, and a TSPC divide-by-32 of I clocks the
controller.

```
            +----------+   +-------+ P +----------+ ckp +---------+  I/Q  +-----------+   +------+
 CLKIN ---->| receiver |-->| balun |-->| adjuster |---->| divider |------>| converter |-->| gate |--> OUT_I, OUT_Q,
 3.2-6.4GHz +----------+   |       |-->|          |---->|         |       |    x4     |   |  x4  |    OUT_IB, OUT_QB
                           +-------+ N +----------+ ckn +---------+       +-----------+   +------+    (10 fF each)
                               ^          ^    ^ code, range     ^            ^ trims  |      ^ en, park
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

The table gives the figures measured so far. Every figure is from the
schematic (transistor netlists with 0.15 fF on each local net, nothing
drawn) and names the run that made it. Rows that are not met or not built
yet stand in `signoff/pending`.

RESULTS_TABLE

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
| `make loop C=tt` | the whole generator on transistors with the controller co-simulated, from 3 to 4 LSB off lock, 16 update cycles |
| `make test` | measurement, ngspice and logic tests (pytest, cocotb on Icarus) |
| `make signoff` | `signoff run signoff/azuq.toml`, as CI runs it |
| `make acquire`, `model`, `logic`, `flow`, `wireload`, `datasheet` | not built yet; each exits non-zero |

## Sign-off

The project needs the `signoff` command, which is installed on this kind of
machine and is not part of the project. `signoff run signoff/azuq.toml`
runs every bench at the typical, slow and fast corners and holds each figure
to the specification. Only a last line of `SIGNOFF PASS` is a sign-off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, the project's list of rows, cells, faults and make
targets that are not met or not built yet, each with its reason. A row in
that list is still run and printed.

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
| `tools/` | the ngspice rate probe and the adjuster's netlist writer |
