# WISP-RAIL

WISP-RAIL is a digital LDO for the always-on standby rail of a network-interface chip, built on IHP SG13G2. It regulates 0.9 V from a 1.08 to 1.32 V input for loads of 0.2 to 5 mA, from -40 to 125 C. Two copies of a switched-capacitor proportional-differential-and-averaging (PDA) comparator decide in ping-pong on a 60 MHz clock, so the loop gets a decision every half cycle. A thermometer up/down controller in SystemVerilog, clocked in eight groups of four flip-flops through kit clock gates, steps one unit of a 32-unit ballasted sg13_lv PMOS array on every decision. An rppd divider feeds VOUT back at half scale, and 1 nF of cap_cmim holds the rail.

```
 VIN ──────────────┬─────────────────────────────────────────┐
 CLK ─► phase_generator ── PHI1, PHI2, early phases ──┐       │
             │ CLKC, SEL                               ▼       │
 VREF ───────┼─────────────────────────► pda_comparator A, B ◄── VFB, VOUT
             ▼                                   │ CMPA, CMPB
 RST_N ─► wisp_ctrl (8 clock-gated groups) ◄─────┘
             │ EN[31:0]
             ▼
          power_array (32 x driver, PMOS, rppd ballast) ─► VOUT ─┬─ feedback_divider ─► VFB
                                                                └─ output_cap 1 nF
```

## 1 Results

The table gives each row of the two sign-off configurations: its limit, the figure at the typical corner, the worst figure over the corners it is judged at, and whether it is met. The regulator's figures come from the schematic of every block, with the routed controller's CLKC to EN delays in its co-simulation, and the quiescent bench runs the routed controller as kit cells at transistor level. The comparator is drawn and its own configuration, `signoff/pda_comparator.toml`, judges the extracted netlist, but that netlist is not yet in the loop benches (see `signoff/pending`). With the drawn comparator in place of its schematic the regulator fails at every corner. Its phase lines slow PHI1 and PHI2 so far that the early phases are cut short at tt and do not rise at ss_cold and ss_hot, VOUT settles below 0.885 V at tt and ff_cold and does not come up at the slow corners, the offset exceeds 3 mV, and the quiescent current at tt exceeds 120 uA. Every figure is from the clean-clone CI run of commit ce41830 (`signoff run` of each configuration, figures in its `spec/values.csv`). A row that is not met stands in `signoff/pending` with its reason. The datasheet, `doc/datasheet.rst`, gives every corner.

| Row | Limit | Typical (tt) | Worst, where | View | Status |
|---|---|---|---|---|---|
| vout_200u, mean VOUT at 0.2 mA | 0.885 to 0.915 V | 0.9027 V | 0.9031 V, ss_hot | schematic | met |
| vout_1m, mean VOUT at 1 mA | 0.885 to 0.915 V | 0.9002 V | 0.9033 V, ss_hot | schematic | met |
| vout_5m, mean VOUT at 5 mA | 0.885 to 0.915 V | 0.9020 V | 0.8950 V, ss_cold | schematic | met |
| ripple_5m, VOUT peak to peak at 5 mA | 20 mV at most | 7.7 mV | 11.9 mV, ff_cold | schematic, extracted comparator not in the loop | met on the schematic, the drawn comparator does not regulate |
| dither_5m, codes visited at 5 mA | 3 at most | 4 | 4, tt and ss_hot | schematic, extracted comparator not in the loop | pending |
| startup, reset release to settled at 0.2 mA | 5 us at most | 1.13 us | 1.13 us, tt | schematic | met |
| startup_peak, VOUT's peak after reset (project row) | 0.99 V at most | 1.102 V | 1.117 V, ff_cold | schematic | pending |
| droop, 1 to 2 mA step in 10 ns, worst of four phases | 80 mV at most | 30.4 mV | 36.1 mV, ss_hot | schematic | met |
| recovery, back within 15 mV | 0.5 us at most | 0.099 us | 0.099 us, tt | schematic | met |
| supply_tone, 1 MHz on VOUT for 20 mV on VIN at 5 mA | 6 mV at most | 2.28 mV | 4.62 mV, ss_cold | schematic | met |
| offset, after auto-zero, 30 mismatch samples | 3 mV at most | 2.72 mV worst sample | 2.72 mV, tt | schematic, extracted comparator not in the loop | met on the schematic, fails with the drawn comparator |
| az_stability, phase margin of each auto-zero loop | 60 deg at least | 99.7 deg | 90.4 deg, ss_cold | schematic | met |
| function_typical, mean VOUT of the loop at 1 mA | 0.885 to 0.915 V | 0.9002 V | 0.9002 V, tt | schematic | met |
| function, the same at every corner | 0.885 to 0.915 V | 0.9002 V | 0.8979 V, ss_cold | schematic | met |
| quiescent, VIN current at no load, every block | 120 uA at most | 106.5 uA | 106.5 uA, tt | schematic comparator, controller as routed kit cells | met on the schematic, fails with the drawn comparator |
| model_droop, model against transistors | 15 % at most | 49.8 % | 68.8 %, ss_cold (14.4 % ss_hot) | model and schematic | pending |
| efficiency (stretch), model at 5 mA | 97 % at least | 98.3 % | 97.1 %, ff_cold | model, controller left out | printed only |
| controller_bench, testbench failures | 0 at most | 0 | 0 | RTL on the loop model | met |
| controller_reset, unknown outputs after reset | 0 at most | 0 | 0 | RTL and netlist of kit cells | met |
| controller_setup, worst setup slack, slow and fast | 0 ns at least | +0.088 ns | +0.088 ns, slow | routed | met |
| controller_hold, worst hold slack, slow and fast | 0 ns at least | +0.197 ns | +0.197 ns, fast | routed | met |
| controller_route, router violations | 0 at most | 0 | 0 | routed | met |
| controller_supply, the controller's share (project row) | 30 uA at most | 24.5 uA | 24.5 uA, tt | routed kit cells | met |
| vout_capacitance, capacitance on VOUT at 10 MHz (project row) | 0.9 nF at least | 1.002 nF | 0.902 nF, ff_cold | schematic | met |
| phase_gap, non-overlap gap (block budget) | 0.3 to 1 ns | 0.494 ns | 0.331 ns ff_cold, 0.786 ns ss_cold | schematic | met |
| phase_supply, phase generator current (block budget) | 15 uA at most | 14.7 uA | 14.7 uA, tt | schematic | met |
| comparator_supply, one copy (block budget) | 27 uA at most | 23.6 uA | 23.6 uA, tt | schematic | met |
| comparator_resolve, 1 mV either way (block budget) | 5 ns at most | 1.21 ns | 3.22 ns, ss_cold | schematic, +1 mV only (see pending comparator_minus_1mv) | met for +1 mV |
| unit_current, one array unit (block budget) | 610 uA at most | 375 uA | 596 uA, ff_cold | schematic | met |
| array_trough, whole array at VIN 21 mV low (block budget) | 5.4 mA at least | 10.96 mA | 5.48 mA, ss_hot | schematic | met |
| divider_ratio, error against 0.5 (block budget) | within 0.3 % | -0.0001 % | -0.0001 %, all | schematic | met |
| offset_pair, difference of the copies at VFB, 30 samples | 0.5 mV at most | 2.72 mV worst sample | 2.72 mV, tt | schematic | pending |
| loop_lag, comparator ramp delay plus CLK edge to current | 2 ns at most | 9.92 ns | 9.92 ns, tt (9.38 ns ff_cold) | schematic | pending |
| loop_lag_slow, the same at the slow corners | 2.5 ns at most | | 10.84 ns, ss_cold (10.76 ns ss_hot) | schematic | pending |
| comparator_supply (drawn block), one copy | 27 uA at most | 24.98 uA | 24.98 uA, tt | extracted | met |
| comparator_decision (drawn block), 1 mV either way | decided | not decided | no decision at any corner | extracted | pending |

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

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog (`iverilog`, `vvp`), Yosys with read_slang, OpenROAD with OpenSTA, KLayout, tclsh, make and g++, OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. `make plots` also needs Python with matplotlib, which nothing else uses. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Lints and synthesises the controller, builds its co-simulation library with `ngspice vlnggen`, runs the controller through the OpenROAD flow and writes its routed delays and its transistor-level netlist into `build/`, and draws the comparator into `build/layout/` |
| `make flow`, `make cells` | The controller's flow alone, and its netlist of kit cells for the quiescent bench |
| `make controller` | Runs the controller's testbench on the loop model and its reset check in Icarus, as the sign-off does |
| `make test` | Runs the project's own tests and prints `N passed, N failed` |
| `make loop` | Runs the whole loop at the typical corner for 2 us at 1 mA and prints the mean VOUT and code |
| `make spread` | Runs the power array alone at ss_hot, ss_cold and ff_cold and prints the unit currents |
| `make png` | Redraws `doc/pda_comparator_layout.png` from the comparator's layout |
| `make plots` | Redraws the datasheet's curves in `doc/plots/` from a finished `signoff run` of `signoff/wisp_rail.toml` (`PLOT_RUN` names another run's spec folder) |
| `make trace` | Runs the loop at 5 mA at tt and ff_cold and writes the code after each decision to `trace.txt` (the supply tone bench writes the same for its judged periods) |
| `make sweep` | Sweeps the held load from 0.2 to 5 mA at ff_cold and records ripple and codes at each load |
| `make mismatch` | Runs the 5 mA loop and the divider with mismatch, five fixed seeds at tt, ss_hot and ff_cold |
| `make crossed` | Runs each block's shortest bench at six crossed corners of the operating ranges |
| `make signoff` | Runs `signoff run` on every configuration in `signoff/` |

The recorded runs use `signoff/records/records.toml`, which is not a sign-off configuration and adds the crossed corners and the held-load bench. Their results are in the design notes.

CI runs `.ci/run`, which installs its packages, builds everything, runs `make test`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR.

## 4 Files

| Path | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit per block, the top `wisp_rail.spice`, and the controller's d_cosim instance with its bridges |
| `layout/` | The comparator's KLayout script, which places the kit's PCells and draws its own wires, and the script of its picture |
| `rtl/` | The controller, its clock gate and its co-simulation wrapper |
| `verify/` | The controller's testbench on the loop model and its reset check |
| `model/` | The real-number SystemVerilog loop model: the loop plant, and the droop and efficiency equations |
| `flow/` | The controller's OpenROAD flow configuration and constraints |
| `benches/` | ngspice decks, one per bench of the sign-off configuration |
| `scripts/` | Tcl measurements that turn a deck's waveform table into figures, the loop lag and model benches, the controller's flow, testbench and netlist scripts, and the datasheet's plot script |
| `signoff/` | The sign-off configurations of the regulator and the drawn comparator, the locked limits, the pending list, and the recorded runs' configuration |
| `tests/` | Known-answer tests of the measurements, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | The datasheet with its curves, design notes with the failures met, the design review table, and the comparator's layout picture |
