# SAGREL

SAGREL is a differential low-swing link with charge recycling on IHP SG13G2.
It carries the sensor-to-processor bus of a wearable SoC that runs from a
coin cell, at 200 Mb/s over two on-chip lines of 2 pF and 500 ohm each. The
transmitter drives the lines to about 0.4 V with all-NMOS push-pull drivers,
and at every data transition NMOS pass gates join the two lines for a short
window, so the line that rises starts from about mid-swing and part of its
charge comes from the line that falls. A self-biased Bazes receiver with PMOS
level-shifting followers turns the small swing back into CMOS levels. The
figure that matters is supply charge per bit.

```
            +--------------------------- txcore ----------------------------+
 d  ------->| input buffer -> MIM-loaded delay chain -> window = dd xor dd_del|
 rc_en ---->|                     |                 |                       |
            |  and(dd, dd_del, sense_p, pass_off) -> driver p --+-- line_p ---+--[1p-500R-1p]--+
            |  sense_inv p (ratioed, trip 0.4 V) <---------------+            |                |
            |  pass_gate (window and rc_en) between line_p and line_n         |          rx: PMOS followers,
            |  sense_inv n (ratioed, trip 0.4 V) <---------------+            |          Bazes core, inverter --> rxout
            |  and(dd_b, dd_del_b, sense_n, pass_off) -> driver n +-- line_n --+--[1p-500R-1p]--+
            +-----------------------------------------------------------------+
```

## Results

RESULTS_TABLE

## Using the project

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
xschem, ngspice, tclsh 8.6 with tcltest and tcllib, GNU make, and `signoff`,
the sign-off command that judges every row of the specification. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every check that failed is on the list of open items in `signoff/pending`.

To set up and test a fresh machine, run these two commands from the
project's root:

```
sudo apt-get install -y tcl8.6 tcllib make git
.ci/run
```

`.ci/run` checks the tools, netlists every schematic, runs the tcltests and
then `signoff run` on each configuration in `signoff/` (through `make test`),
and ends with a line of the form `N passed, N failed`.

| Target | What it does |
|---|---|
| `make netlists` | netlists the xschem leaf cells into `build/netlist` |
| `make link` | runs the PRBS7 link at 200 Mb/s at the typical corner and prints its figures |
| `make prbs7`, `save1010`, `offset`, `startup`, `loop`, `prbs7_400`, `rx` | runs one testbench at one corner (`CORNER=slow`, default `typical`) |
| `make tcltest` | runs the tcltests of the measurement scripts |
| `make test` | runs the tcltests, then `signoff run` on each configuration |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: pulse_gen, driver, sense_inv, pass_gate, rx |
| `spice/` | hand-written levels above the leaves: txcore and the link with its test lines |
| `benches/` | ngspice testbenches and the generated PRBS7 stimulus |
| `scripts/` | Tcl stimulus generator and measurements |
| `tests/` | tcltests of the scripts, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the open items |
| `doc/` | the design review table and notes on design failures |
