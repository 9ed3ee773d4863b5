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

Every figure below comes from the schematic (xschem leaves with junction
areas and estimated wire loads, ideal pi lines as the specification defines
them). None comes from an extracted layout or the model yet, because the
driver core is not drawn and the model is not built. Each column is one run of
`signoff sim signoff/sagrel.toml BENCH --corner CORNER`, where BENCH is the
testbench named in the first column. The offset is the sigma of 50
fixed-seed mismatch samples (`--samples 50 --at vdd=1.08`).

| Figure (testbench) | Limit | typical | slow | fast | cold |
|---|---|---|---|---|---|
| PRBS7 errors at 200 Mb/s (prbs7) | 0 | 0 | 0 | 0 | 0 |
| Bits compared (prbs7) | at least 127 | 127 | 127 | 127 | 127 |
| Supply charge per bit, pC (prbs7) | 1.4 at typical | 0.534 | 0.449 | 0.638 | 0.460 |
| vdd_drv, vdd_tx, vdd_rx charge per bit, pC (prbs7) | | 0.318, 0.125, 0.090 | 0.294, 0.106, 0.050 | 0.315, 0.147, 0.175 | 0.310, 0.102, 0.047 |
| Far-end swing, mV (prbs7) | 200 to 550 | 448 to 464 | 409 to 459 | 423 to 438 | 411 to 493 |
| Delay d to rxout, ns (prbs7) | 2.0 at slow | 2.17 | **3.59** | 1.50 | 4.73 |
| Setup and hold margin at the capture edge, ns (prbs7) | | 2.83, 2.05 | 1.41, 3.33 | 3.50, 1.43 | 0.27, 4.27 |
| Saving of recycling, 1010 (save1010) | 20% at typical, 12% | 20.05% | 25.11% | 13.33% | 26.31% |
| Stretch saving (save1010) | 25% at typical | **20.05%** | | | |
| Pass gate on while a pull-up conducts, ps per bit (save1010) | 0, project row | 0 | 0 | 0 | **148** |
| PRBS7 errors at 400 Mb/s (prbs7_400) | 0 at typical | 0 | | | |
| Receiver offset sigma at 1.08 V, mV (offset) | 10 | 6.5 | | | |
| Receiver start-up, ns (startup) | 500 | 1.6 | 7.0 | 1.0 | 52 |
| Far-end ripple after cut-off, mV (loop) | 10 | 1.8 | 3.3 | 4.3 | 7.7 |
| Receiver current, uA (rx) | 40, project row | 15.0 | 7.9 | 31.6 | 8.3 |
| Receiver delay, ns (rx) | | 0.57 | 1.08 | 0.41 | 1.82 |
| Receiver input capacitance, fF (rx) | | 8.7 | 8.9 | 8.5 | 9.2 |
| Receiver gain, dB (rx) | | 26.5 | 26.2 | 26.2 | 29.0 |

Figures in bold miss their limit, and every miss is an open item in
`signoff/pending` with its reason. The delay row is judged at the slow corner
only and the stretch rows at typical only. At typical the recycling saves
20.05% of the supply charge of the same circuit with `rc_en` low (0.968 pC
against 1.210 pC per bit on the 1010 pattern), so the 20% row is met, but
with only 0.05 points to spare. The saving at the fast corner is lowest
because the receiver current, which recycling cannot save, is largest there.

## Using the project

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
xschem, ngspice, Magic, netgen, KLayout, tclsh 8.6 with tcltest and tcllib,
GNU make, and `signoff`, the sign-off command that judges every row of the
specification. Only a run whose last line reads SIGNOFF PASS is signed off.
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
| `make prbs7`, `save1010`, `offset`, `startup`, `loop`, `prbs7_400`, `rx` | runs one testbench at one corner without mismatch (`CORNER=slow`, default `typical`) |
| `make crossings` | runs the shortest bench of each block at the crossings of the specification's ranges, outside CI (`crossings/sagrel-crossings.toml`) |
| `make tcltest` | runs the tcltests of the scripts and of the rule deck |
| `make test` | runs the tcltests, the rule deck and `signoff run` on each configuration |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: pulse_gen, driver, sense_inv, pass_gate, rx |
| `spice/` | hand-written levels above the leaves: txcore, and the far end of the link with its test lines |
| `layout/` | the Magic script that draws txcore, and the own KLayout rule deck |
| `benches/` | ngspice testbenches and the generated PRBS7 stimulus |
| `scripts/` | Tcl stimulus generator and measurements |
| `tests/` | tcltests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the link and of the drawn core, the copy of the locked limits and the open items |
| `crossings/` | the configuration of the crossing corners, used only by `make crossings` |
| `doc/` | the design review table, the picture of the core and notes on design failures |
