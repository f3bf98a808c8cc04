# WISP-RAIL

WISP-RAIL is a digital LDO for the always-on standby rail of a network-interface chip, built on IHP SG13G2. It regulates 0.9 V from a 1.08 to 1.32 V input for loads of 0.2 to 5 mA, from -40 to 125 C. Two copies of a switched-capacitor proportional-differential-and-averaging (PDA) comparator decide in ping-pong on a 60 MHz clock, so the loop gets a decision every half cycle. A thermometer up/down controller in SystemVerilog steps one unit of a 32-unit ballasted sg13_lv PMOS array on every decision. An rppd divider feeds VOUT back at half scale, and 1 nF of cap_cmim holds the rail.

```
 VIN ──────────────┬─────────────────────────────────────────┐
 CLK ─► phase_generator ── PHI1, PHI2, early phases ──┐       │
             │ CLKC, SEL                               ▼       │
 VREF ───────┼─────────────────────────► pda_comparator A, B ◄── VFB, VOUT
             ▼                                   │ CMPA, CMPB
 RST_N ─► wisp_ctrl (SystemVerilog, d_cosim) ◄───┘
             │ EN[31:0]
             ▼
          power_array (32 x driver, PMOS, rppd ballast) ─► VOUT ─┬─ feedback_divider ─► VFB
                                                                └─ output_cap 1 nF
```

## 1 Results

The table gives each row of the two sign-off configurations: its limit, the figure at the typical corner, the worst figure over the corners it is judged at, and whether it is met. The regulator's figures come from the schematic. The comparator is drawn and its own configuration, `signoff/pda_comparator.toml`, judges the extracted netlist, but that netlist is not yet in the loop benches (see `signoff/pending`). Every figure is from the clean-clone CI run of commit CI_COMMIT (`signoff run` of each configuration, figures in its `spec/values.csv`). A row that is not met stands in `signoff/pending` with its reason.

| Row | Limit | Typical (tt) | Worst, where | View | Status |
|---|---|---|---|---|---|
RESULTS_ROWS

The quiescent figure leaves out the controller, which is not simulated as transistors yet. The kit's typical Liberty puts 32 ungated flip-flops near 100 uA at 120 MHz CLKC, so the controller must gate its clock before the row can be taken as met for the whole IP (design review R10).

## 2 Pins

The IP has these pins.

| Pin | Direction | Level | Description |
|---|---|---|---|
| VIN | supply | 1.08 to 1.32 V | Input rail, also the supply of every block and of the controller |
| VSS | ground | 0 V | |
| VOUT | output | 0.9 V | Regulated rail, 0.2 to 5 mA |
| VREF | input | 0.45 V | Reference from a 10 kOhm source, decoupled inside the IP with 3.75 pF |
| CLK | input | 60 MHz, VIN swing | Clock, 100 ps edges, from a 200 Ohm source |
| RST_N | input | VIN swing | Asynchronous reset, low forces code 0 |

## 3 Use

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE and `vlnggen`, Verilator, Yosys with read_slang, KLayout, tclsh, make and g++, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Lints and synthesises the controller, builds its co-simulation library with `ngspice vlnggen`, and draws the comparator into `build/layout/` |
| `make test` | Runs the project's own tests and prints `N passed, N failed` |
| `make loop` | Runs the whole loop at the typical corner for 2 us at 1 mA and prints the mean VOUT and code |
| `make spread` | Runs the power array alone at ss_hot, ss_cold and ff_cold and prints the unit currents |
| `make png` | Redraws `doc/pda_comparator_layout.png` from the comparator's layout |
| `make trace` | Runs the loop at 5 mA at tt and ff_cold and writes the code after each decision to `trace.txt` |
| `make sweep` | Sweeps the held load from 0.2 to 5 mA at ff_cold and records ripple and codes at each load |
| `make mismatch` | Runs the 5 mA loop and the divider with mismatch, five fixed seeds at tt, ss_hot and ff_cold |
| `make crossed` | Runs each block's shortest bench at six crossed corners of the operating ranges |
| `make signoff` | Runs `signoff run` on every configuration in `signoff/` |

The recorded runs use `signoff/records/records.toml`, which is not a sign-off configuration and adds the crossed corners and the held-load bench. Their results are in the design notes.

CI runs `.ci/run`, which installs its packages, builds everything, runs `make test`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR.

## 4 Files

| Path | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit per block, and the top `wisp_rail.spice` with the controller's d_cosim instance |
| `layout/` | The comparator's KLayout script, which places the kit's PCells and draws its own wires, and the script of its picture |
| `rtl/` | The controller and its co-simulation wrapper |
| `benches/` | ngspice decks, one per bench of the sign-off configuration |
| `scripts/` | Tcl measurements that turn a deck's waveform table into figures, and the loop lag bench |
| `signoff/` | The sign-off configurations of the regulator and the drawn comparator, the locked limits, the pending list, and the recorded runs' configuration |
| `tests/` | Known-answer tests of the measurements, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | Design notes with the failures met, the design review table, and the comparator's layout picture |
