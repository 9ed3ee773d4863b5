# SAGREL

SAGREL is a differential low-swing link with charge recycling on IHP SG13G2.
It carries the sensor-to-processor bus of a wearable SoC that runs from a
coin cell, at 200 Mb/s over two on-chip lines of 2 pF and 500 ohm each. The
transmitter drives the lines to about 0.45 V with all-NMOS push-pull drivers.
At every data transition, NMOS pass gates join the two lines for a short
window, so the line that rises starts from about mid-swing and part of its
charge comes from the line that falls. The window opens only once both
pull-up gates are low, and each driver takes its new state only once the pass
gates are off. A ratioed sensing inverter cuts each pull-up off near 0.45 V,
and a sampled hold path in the driver then keeps the high line at the level
it reached. A self-biased Bazes receiver turns the small swing back into CMOS
levels. Two PMOS source followers lift its inputs to about half the supply,
and a MIM capacitor across each follower carries the edges. The figure that
matters is supply charge per bit.

A real-number SystemVerilog model of driver, lines and receiver
(`model/sagrel_link_model.sv`) carries long PRBS7 records, and a PRBS7
loopback self-test (`rtl/sagrel_bist.sv`) screens each part on a tester. The
datasheet, with the tester procedure and the main curves, is
[doc/datasheet.rst](doc/datasheet.rst).

```
            +------------------------------ txcore (drawn) -------------------------------+
 d  ------->| rhigh/MIM delay -> dd_del, dd_del_b;  window = AOI22(d, dd_b, dd_del, ...)   |
 rc_en ---->| pass_on = and(window, rc_en, up_low_p, up_low_n)                              |
            |  driver p: pull-up on and(d, dd_del, sense_p, pass_off) --+-- line_p --+--[1p-500R-1p]--+
            |  sense_inv p (ratioed) <-------------------------------------+           |                |
            |  pass_gate halves (pass_on) between line_p and line_n                    |   rx: followers with
            |  sense_inv n (ratioed) <-------------------------------------+           |   MIM bypass, Bazes
            |  driver n: pull-up on and(dd_b, dd_del_b, sense_n, pass_off) +-- line_n -+--[1p-500R-1p]--+ core, inverter --> rxout
            +--------------------------------------------------------------------------------+
```

## Results

Each figure below names its testbench. The schematic columns come from
`signoff sim signoff/sagrel.toml prbs7 save1010 loop startup rx --corner
typical,slow,fast,cold --samples 0 --schematic`. The drawn leaves of the core
carry no wire loads there, because their layout now gives them, so these
columns leave out the wiring of the core and read optimistic. The extracted
columns come from `signoff run signoff/sagrel.toml`, with the core drawn and
extracted (capacitance only) and the receiver from its schematic with its
estimated wire loads. The receiver testbench does not contain the core, so
its two columns agree. The lines are ideal pi models, as the specification
defines them.

| Figure (testbench) | Limit | typical, schematic | typical, extracted | slow, schematic | slow, extracted | fast, schematic | fast, extracted | cold, schematic | cold, extracted |
|---|---|---|---|---|---|---|---|---|---|
| PRBS7 errors at 200 Mb/s (prbs7) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits compared (prbs7) | at least 127 | 127 | 127 | 127 | 127 | 127 | 127 | 127 | 127 |
| Supply charge per bit, pC (prbs7) | 1.4 at typical | 0.479 | 0.609 | 0.418 | 0.522 | 0.569 | 0.726 | 0.420 | 0.490 |
| vdd_drv, vdd_tx, vdd_rx charge per bit, pC (prbs7) |  | 0.312, 0.097, 0.070 | 0.339, 0.199, 0.072 | 0.300, 0.081, 0.037 | 0.322, 0.162, 0.038 | 0.310, 0.120, 0.139 | 0.353, 0.244, 0.130 | 0.312, 0.077, 0.031 | 0.304, 0.155, 0.031 |
| Far-end swing, mV (prbs7) | 200 to 550 | 445 to 460 | 503 to 520 | 432 to 456 | 387 to 496 | 418 to 439 | 497 to 513 | 429 to 491 | 364 to 521 |
| Delay d to rxout, ns (prbs7) | 2.0 at slow | 1.86 | 2.37 | 2.85 | 3.71 | 1.35 | 1.67 | 3.99 | 4.87 |
| Stages: share, pull-up, far end, receiver, ns (prbs7) |  | 0.25, 0.74, 0.40, 0.59 | 0.39, 1.15, 0.34, 0.62 | 0.38, 1.06, 0.50, 0.99 | 1.02, 1.69, 0.69, 1.04 | 0.18, 0.51, 0.36, 0.39 | 0.27, 0.77, 0.33, 0.41 | 0.58, 1.23, 0.51, 1.98 | 1.08, 1.91, 0.46, 2.08 |
| Setup and hold margin at the capture edge, ns (prbs7) |  | 3.14, 1.79 | 2.63, 2.24 | 2.15, 2.55 | 1.29, 3.35 | 3.65, 1.33 | 3.33, 1.63 | 1.01, 3.36 | 0.13, 4.11 |
| Saving of recycling, 1010, % (save1010) | 20 at typical, 12 | 23.87 | 21.85 | 26.97 | 18.05 | 16.75 | 15.03 | 26.96 | 22.20 |
| Pass gate on while a pull-up conducts, ps per bit (save1010) | 0, project row | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Share window, ps (save1010) |  | 593 | 858 | 820 | 1217 | 405 | 576 | 994 | 1448 |
| Far-end ripple after cut-off, mV (loop) | 10 | 2.89 | 3.50 | 4.70 | 10.36 | 13.47 | 3.38 | 11.50 | 9.90 |
| Receiver start-up, ns (startup) | 500 | 29.2 | 29.0 | 59.1 | 58.5 | 14.5 | 14.9 | 154.8 | 154.3 |
| Receiver current, mean and worse state, uA (rx) | 40, project rows | 9.0, 11.2 | 9.0, 11.2 | 3.9, 4.7 | 3.9, 4.7 | 21.1, 30.7 | 21.1, 30.7 | 4.1, 4.3 | 4.1, 4.3 |
| Receiver delay, ns (rx) |  | 0.49 | 0.49 | 0.76 | 0.76 | 0.39 | 0.39 | 1.43 | 1.43 |
| Receiver input capacitance, fF (rx) |  | 16.6 | 16.6 | 21.8 | 21.8 | 13.1 | 13.1 | 20.8 | 20.8 |
| Receiver gain, dB (rx) |  | 26.3 | 26.3 | 26.1 | 26.1 | 26.2 | 26.2 | 28.6 | 28.6 |

Figures that miss a limit are listed in `signoff/pending` with their reason.
With the core extracted, the delay at slow reads 3.71 ns against 2.0 ns and
the ripple at slow 10.36 mV against 10 mV. Every other binding row is met at
every corner. At typical, recycling saves 21.85% of the supply charge of the
same circuit with `rc_en` low, and the saving is lowest at fast (15.03%),
where the receiver's current is largest. The delay row is judged at slow
only and the charge row at typical only.

### Mismatch

| Figure (testbench) | Limit | Result, extracted, 10 samples at typical |
|---|---|---|
| PRBS7 errors (prbs7) | 0 in every sample | 0 in every sample |
| Saving on 1010, % (save1010) | 20 in every sample | 21.06 to 23.19 |
| Far-end ripple, mV (loop) | 10 in every sample | 2.80 to 18.25, 3 samples over |
| Transient operating points (prbs7, save1010, loop) | 0 | 0 in every sample |
| Receiver offset sigma at 1.08 V, mV (offset, 50 samples, schematic) | 10 | 4.91 |

Every simulation puts a 1 pS shunt from each node to ground (note on the
operating point of a held-high line). The schematic columns were run before
the shunt was added, and every other figure here comes from runs with it.

### Model

The model bench fits the real-number model to block runs of the extracted
core and the receiver at each corner, then runs the transistor link and the
model on the same records (`signoff sim signoff/sagrel.toml model --corner C
--samples 0`).

| Figure (model bench) | Limit | typical | slow | fast | cold |
|---|---|---|---|---|---|
| Charge per bit, transistors and model, pC | | 0.609, 0.628 | 0.522, 0.511 | 0.726, 0.749 | 0.490, 0.492 |
| Model against transistors, % | 10 | 3.20 | 2.09 | 3.07 | 0.36 |
| Model errors in 1,010 PRBS7 periods | 0 | 0 | 0 | 0 | 0 |
| Compared bits of the long record | at least 127,000 | 128,262 | 128,262 | 128,262 | 128,262 |
| Saving on 1010, transistors and model, % | | 21.85, 21.27 | 18.05, 23.11 | 15.03, 16.38 | 22.20, 23.64 |
| Far-end swing, delay and rise time, mV and ns | | 513, 1.81, 2.36 | 492, 2.63, 4.01 | 502, 1.29, 1.49 | 518, 2.82, 5.23 |
| Receiver delay, ns | | 0.62 | 1.04 | 0.40 | 2.07 |

### Self-test logic

`signoff sim signoff/sagrel.toml selftest` runs the self-checking testbench
around the model in Icarus (38,189 comparisons, 0 failures) and the reset
test (0 unknown outputs). `signoff sim signoff/sagrel.toml flow` takes the
logic through the stock OpenROAD flow for SG13G2 and times it after routing
at 200 MHz with a 5% derate, early and late:

| Figure (flow) | Limit | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|---|
| Setup slack, ns | 0 | 0.188 | 0.657 |
| Hold slack, ns | 0 | 0.270 | 0.115 |
| Detailed-route violations | 0 | 0 | |

### The drawn core alone

`signoff run signoff/txcore.toml` passes DRC, LVS and extraction and ends
with SIGNOFF PASS. The core measures 5,439 um2 with 462 fF of extracted
wiring, and the own rule deck (`make rules`) finds no LU.b or wide-metal
spacing violation. Its near-end swing into the two pi lines
(`txcore_swing`, extracted) reads:

| Corner | typical | slow | fast | cold |
|---|---|---|---|---|
| Near-end swing, mV (limit 200 to 550) | 507 to 513 | 434 to 491 | 498 to 505 | 412 to 518 |

![Drawn core](doc/txcore.png)

The crossings of the supply, temperature and passive ranges are in
`doc/notes/crossings.rst`, and the review findings with their covering runs
in `doc/design_review.rst`. The PRBS7 record at 400 Mb/s (stretch row) reads
0 errors at typical with the core extracted.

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
| `make prbs7`, `save1010`, `offset`, `startup`, `loop`, `prbs7_400`, `rx`, `model` | runs one testbench at one corner without mismatch (`CORNER=slow`, default `typical`) |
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
