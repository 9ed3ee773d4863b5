# SAGREL

SAGREL is a differential low-swing link with charge recycling on IHP SG13G2.
It carries the sensor-to-processor bus of a wearable SoC that runs from a
coin cell, at 200 Mb/s over two on-chip lines of 2 pF and 500 ohm each. The
transmitter drives the lines to about 0.44 V with all-NMOS push-pull drivers.
At every data transition, NMOS pass gates join the two lines for a short
window, so the line that rises starts from about mid-swing and part of its
charge comes from the line that falls. One complex gate on the data and its
RC-delayed copy opens and closes the window, and the gate drivers of both
line drivers are supplied from the inverse of the pass gates' gate, so each
driver takes its new state only once the pass gates are off. A ratioed
sensing inverter cuts each pull-up off near 0.44 V, and a sampled hold path
in the driver then keeps the high line at the level it reached, sourcing
current into it against a small sink that is a twentieth of its pair
current. A
self-biased Bazes receiver turns the small swing back into CMOS levels. Its
PMOS pair takes the lines directly and its NMOS pair takes them through two
PMOS source followers, and a MIM capacitor from in_p to the bias node moves
the bias with each edge. The figure that
matters is supply charge per bit.

A real-number SystemVerilog model of driver, lines and receiver
(`model/sagrel_link_model.sv`) carries long PRBS7 records, and a PRBS7
loopback self-test (`rtl/sagrel_bist.sv`) screens each part on a tester. The
datasheet, with the tester procedure and the main curves, is
[doc/datasheet.rst](doc/datasheet.rst).

```
            +------------------------------ txcore (drawn) -------------------------------+
 d  ------->| rhigh/MIM delay -> dd_del, dd_del_b;  window = xor(d, dd_del) in one gate    |
 rc_en ---->| pass_on = window through a switch on rc_en; pass_off = not(pass_on)           |
            |  driver p: pull-up on and(d, dd_del, sense_p, pass_off) --+-- line_p --+--[1p-500R-1p]--+
            |  sense_inv p (ratioed) <-------------------------------------+           |                |
            |  pass_gate halves (pass_on) between line_p and line_n                    |   rx: Bazes core, PMOS
            |  sense_inv n (ratioed) <-------------------------------------+           |   pair on the lines, NMOS
            |  driver n: pull-up on and(dd_b, dd_del_b, sense_n, pass_off) +-- line_n -+--[1p-500R-1p]--+ pair via followers --> rxout
            +--------------------------------------------------------------------------------+
```

## Results

Each figure below names its testbench. Every figure comes from the link with
the transmitter core drawn and extracted (capacitance only) and the receiver
from its schematic with its estimated wire loads, one testbench at one
corner: `signoff sim signoff/sagrel.toml BENCH --corner CORNER --samples 0`
(`--samples 10` for prbs7, save1010 and loop at typical). The same figures
come out of `signoff run signoff/sagrel.toml`. The receiver
testbench does not contain the core. The lines are ideal pi models, as the
specification defines them. The corners are typical (tt, 1.2 V, 27 C), slow
(ss, 1.08 V, 85 C, wcs passives), fast (ff, 1.32 V, 0 C, bcs passives) and
cold (ss, 1.08 V, 0 C, wcs passives).

| Figure (testbench) | Limit | typical | slow | fast | cold |
|---|---|---|---|---|---|
| PRBS7 errors at 200 Mb/s (prbs7) | 0 | 0 | 0 | 0 | 0 |
| Bits compared (prbs7) | at least 127 | 127 | 127 | 127 | 127 |
| Supply charge per bit, pC (prbs7) | 1.4 at typical | 0.556 | 0.485 | 0.664 | 0.467 |
| vdd_drv, vdd_tx, vdd_rx charge per bit, pC (prbs7) | vdd_tx 0.12 at typical, project row | 0.340, 0.118, 0.099 | 0.341, 0.096, 0.048 | 0.326, 0.146, 0.192 | 0.338, 0.092, 0.037 |
| Far-end swing, mV (prbs7) | 200 to 550 | 431 to 448 | 402 to 446 | 403 to 419 | 381 to 483 |
| Far-end level through a 20 us idle, lowest and highest, mV (idle) | 200 to 550, project rows | 436, 446 | 436, 452 | 396, 415 | 477, 488 |
| Delay d to rxout, ns (prbs7) | 2.0 at slow | 1.83 | 2.72 | 1.33 | 2.95 |
| Setup and hold margin at the capture edge, ns (prbs7) | setup 1.0, project row | 3.17, 1.80 | 2.27, 2.63 | 3.67, 1.27 | 2.05, 2.88 |
| Receiver stage in the link, worst and best, ns (prbs7) | 0.45 at slow, project row | 0.28, 0.16 | 0.40, 0.27 | 0.22, 0.10 | 0.46, 0.35 |
| Window of rising, falling and single-bit edges, ns (prbs7) | | 0.65, 0.67, 0.66 | 0.87, 0.90, 0.88 | 0.46, 0.47, 0.46 | 1.09, 1.13, 0.98 |
| Saving of recycling, 1010, % (save1010) | 20 at typical, 12; 21 at typical, project row | 21.38 | 21.67 | 15.77 | 22.43 |
| Recycling overhead on vdd_tx, pC per transition (save1010) | | 0.040 | 0.036 | 0.045 | 0.038 |
| Share window, rising and falling, ps (save1010) | | 654, 674 | 867, 901 | 455, 468 | 1039, 922 |
| Pass gate on while a pull-up conducts, ps per bit (save1010) | 0, project row | 0 | 0 | 0 | 0 |
| Far-end ripple after cut-off, mV (loop) | 10 | 1.97 | 3.47 | 6.26 | 3.37 |
| Receiver start-up, ns (startup) | 500 | 43.3 | 82.0 | 27.6 | 66.1 |
| Receiver current, mean and worse state, uA (rx) | 40, project rows | 17.0, 19.6 | 7.4, 9.3 | 34.1, 37.0 | 5.8, 6.5 |
| Receiver delay, ns (rx) | | 0.20 | 0.29 | 0.17 | 0.28 |
| Receiver input capacitance, fF (rx) | | 99 | 106 | 89 | 109 |
| Receiver gain, dB (rx) | | 21.2 | 21.2 | 21.1 | 22.9 |

Each of typical, slow and fast MOS, with its own passives, also runs the
PRBS7 record and the 20 us idle at 1.08 and 1.32 V and at 0 and 85 C
(`prbs7_crossings` and `idle_crossings`, project rows against 200 to 550 mV):

| MOS (testbench) | PRBS7 far-end swing, mV | Idle level, lowest and highest, mV |
|---|---|---|
| tt, 1.08 V, 0 C / 85 C | 428 to 451 / 379 to 400 | 442, 454 / 331, 402 |
| tt, 1.32 V, 0 C / 85 C | 455 to 471 / 405 to 420 | 458, 468 / 346, 417 |
| ss, 1.08 V, 0 C / 85 C | 381 to 483 / 402 to 446 | 477, 488 / 436, 452 |
| ss, 1.32 V, 0 C / 85 C | 507 to 526 / 457 to 475 | 512, 525 / 462, 476 |
| ff, 1.08 V, 0 C / 85 C | 390 to 406 / 337 to 352 | 384, 404 / 229, 349 |
| ff, 1.32 V, 0 C / 85 C | 403 to 419 / 358 to 372 | 396, 415 / 257, 367 |

At 85 C the store of a held line droops, and the line follows it. Over a
long enough idle it reaches the static trip of its sensing inverter, 0.23 V
at ff, 1.08 V, 85 C, where the sensing loop tops it up again. The note on
the swing at slow MOS and 1.32 V gives the cause and the attempts.

The stages of the worst transition at slow (prbs7) split the 2.72 ns as
follows:

| Stage at slow (prbs7) | ns | Budget of the plan, ns |
|---|---|---|
| d to pass_on high | 0.38 | 0.30 |
| window, pass_on high to low | 0.91 | 0.55 |
| pass_on low to pull-up gate high | 0.31 | 0.15 |
| pull-up gate high to far-end crossing | 0.85 | 0.45 |
| far-end crossing to rxout | 0.40 | 0.45 |

Figures that miss a limit are listed in `signoff/pending` with their reason.
The delay at slow reads 2.72 ns against 2.0 ns, and the held line's ripple
with mismatch misses its project row (below). Every other row of the
specification is met at the four corners above, at the crossings in the
second table and in every mismatch sample at typical. Two crossings
outside these corners miss the ripple limit of a held line (note on the
crossings). At typical, recycling saves 21.38% of the supply charge of the
same circuit with `rc_en` low. The delay row is judged at slow only and the
charge row at typical only. The note on the delay at slow with the core
drawn explains the stages and the attempts.

### Mismatch

| Figure (testbench) | Limit | Result, extracted, 10 samples at typical |
|---|---|---|
| PRBS7 errors (prbs7) | 0 in every sample | 0 in every sample |
| Saving on 1010, % (save1010) | 20 in every sample | 21.38 to 22.58 |
| Far-end ripple, mV (loop) | 10 in every sample, project row | 2.54 to 10.15, 1 sample over |
| Transient operating points (prbs7, save1010, loop) | 0 | 0 in every sample |
| Receiver offset sigma at 1.08 V, mV (offset, 50 samples, schematic) | 10 | 8.3 |

The held level follows the offset of the hold pair and its mirror, whose
sigma is 7 to 12 mV in this core and in the one before it, so the ripple
row with mismatch is on the list of open items. Every simulation puts a
1 pS shunt from each node to ground (note on the operating point of a
held-high line).

### Model

The model bench fits the real-number model to block runs of the extracted
core and the receiver at each corner, takes its share from the 1010
transistor links, then runs the transistor link and the model on the same
records (`signoff sim signoff/sagrel.toml model --corner C --samples 0`).

| Figure (model bench) | Limit | typical | slow | fast | cold |
|---|---|---|---|---|---|
| Charge per bit, transistors and model, pC | | 0.556, 0.566 | 0.485, 0.490 | 0.664, 0.685 | 0.467, 0.483 |
| Model against transistors, % | 10 | 1.78 | 1.02 | 3.17 | 3.39 |
| Model errors in 1,010 PRBS7 periods | 0 | 0 | 0 | 0 | 0 |
| Compared bits of the long record | at least 127,000 | 128,262 | 128,262 | 128,262 | 128,262 |
| Saving on 1010, transistors and model, % | 2 points apart, project row | 21.38, 21.12 | 21.67, 20.96 | 15.77, 15.58 | 22.43, 21.66 |
| Far-end swing, delay and rise time, mV and ns | | 441, 1.55, 1.93 | 440, 2.29, 3.35 | 411, 1.08, 1.25 | 479, 2.52, 4.53 |
| Receiver delay, ns | | 0.25 | 0.36 | 0.21 | 0.43 |

The model's 1010 saving is within 0.8 points of the transistors' at every
corner.

### Self-test logic

`signoff sim signoff/sagrel.toml selftest` runs the self-checking testbench
around the model in Icarus (54,217 comparisons, 0 failures) and the reset
test (0 unknown outputs). `signoff sim signoff/sagrel.toml flow` takes the
logic through the stock OpenROAD flow for SG13G2 and times it after routing
at 200 MHz with a 5% derate, early and late:

| Figure (flow) | Limit | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|---|
| Setup slack, ns | 0 | 0.192 | 0.660 |
| Hold slack, ns | 0 | 0.273 | 0.116 |
| Detailed-route violations | 0 | 0 | |

### The drawn core alone

`signoff run signoff/txcore.toml` passes DRC, LVS and extraction and ends
with SIGNOFF PASS. The core measures 3,013 um2 (90.6 um by 33.3 um), and
its extracted netlist carries 223 fF of wiring capacitance in all. The
wiring of each net is listed in the layout note. The own rule deck (`make rules`) finds no LU.b or wide-metal
spacing violation. Its near-end swing into the two pi lines
(`txcore_swing`, extracted) reads:

| Corner | typical | slow | fast | cold |
|---|---|---|---|---|
| Near-end swing, mV (limit 200 to 550) | 444 to 450 | 438 to 445 | 416 to 424 | 426 to 484 |

![Drawn core](doc/txcore.png)

The crossings of the supply, temperature and passive ranges are in the
note on the crossings under `doc/notes`, and the review findings with their covering runs
in `doc/design_review.rst`. The PRBS7 record at 400 Mb/s (stretch row,
prbs7_400) reads 0 errors at typical with the core extracted.

## Using the project

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh 8.6 with tcltest and tcllib,
GNU make, and `signoff`, the sign-off command that judges every row of the
specification. `make plots` also needs gnuplot, which it installs from
Debian's `gnuplot-nox` package. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every check that failed is on the list of open items
in `signoff/pending`.

To run the link and pass the tests on a fresh machine, run these two
commands from the project's root. Each installs the Debian packages it uses
(`.ci/install`), netlists the leaves and draws the core first.

```
make link
make test
```

`make link` runs the PRBS7 record at 200 Mb/s at the typical corner with the
core extracted and prints its figures. `make test` runs the tcltests, the
project's own rule deck on the drawn core and `signoff run` on each
configuration in `signoff/`. `.ci/run` calls `make test` from a clean tree,
prints the open items and its own time, and ends with a line of the form
`N passed, N failed`.

| Target | What it does |
|---|---|
| `make netlists` | netlists the xschem leaf cells into `build/netlist` |
| `make layout` | draws the transmitter core in Magic into `build/layout/txcore.gds` and writes the schematic that LVS compares it with |
| `make rules` | runs the own rule deck (LU.b and the wide-metal spacing rules) on the drawn core |
| `make png` | draws `doc/txcore.png` from the layout with KLayout |
| `make link` | runs the PRBS7 link at 200 Mb/s at the typical corner and prints its figures |
| `make prbs7`, `save1010`, `offset`, `startup`, `loop`, `idle`, `prbs7_400`, `rx`, `model` | runs one testbench at one corner without mismatch (`CORNER=slow`, default `typical`) |
| `make selftest` | runs the self-checking testbench and the reset test of the self-test logic in Icarus |
| `make flow` | takes the self-test logic through the OpenROAD flow and prints its slacks and violations |
| `make plots` | runs the benches behind the datasheet's curves and draws them into `doc/`, outside CI |
| `make crossings` | runs the shortest bench of each block at the crossings of the specification's ranges, outside CI (`crossings/sagrel-crossings.toml`) |
| `make tcltest` | runs the tcltests of the scripts and of the rule deck |
| `make test` | runs the tcltests, the rule deck and `signoff run` on each configuration |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: pulse_gen, driver, sense_inv, pass_gate, rx |
| `spice/` | hand-written levels above the leaves: txcore, and the far end of the link with its test lines |
| `layout/` | the Magic script that draws txcore, and the own KLayout rule deck |
| `benches/` | ngspice testbenches, the model bench's decks, the SystemVerilog testbenches of the self-test and the generated PRBS7 stimulus |
| `model/` | the real-number link model |
| `rtl/` | the self-test logic |
| `flow/` | the script that takes the self-test logic through the OpenROAD flow |
| `scripts/` | Tcl stimulus generator and measurements |
| `tests/` | tcltests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the link and of the drawn core, the copy of the locked limits and the open items |
| `crossings/` | the configuration of the crossing corners, used only by `make crossings` |
| `doc/` | the datasheet with its curves (`doc/plots/` draws them), the design review table and notes on design failures |
