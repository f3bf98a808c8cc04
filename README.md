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

The table gives each row of the sign-off configuration: its limit, the figure at the typical corner, the worst figure over the corners it is judged at, and whether it is met. Every figure comes from the schematic, since no block is drawn yet, and from the whole `signoff run signoff/wisp_rail.toml` of the first cut at commit e811e1a (figures in its `spec/values.csv`). A row that is not met stands in `signoff/pending` with its reason.

| Row | Limit | Typical (tt) | Worst, where | Status |
|---|---|---|---|---|
| vout_200u, mean VOUT at 0.2 mA | 0.885 to 0.915 V | 0.9018 V | 0.9029 V, ss_cold | met |
| vout_1m, mean VOUT at 1 mA | 0.885 to 0.915 V | 0.9009 V | 0.8986 V, ff_cold | met |
| vout_5m, mean VOUT at 5 mA | 0.885 to 0.915 V | 0.9004 V | 0.9023 V, ss_cold | met |
| ripple_5m, VOUT peak to peak at 5 mA | 20 mV at most | 21.8 mV | 21.8 mV, tt | pending |
| dither_5m, codes visited at 5 mA | 3 at most | 6 | 6, tt | pending |
| startup, reset release to settled at 0.2 mA | 5 us at most | 1.26 us | 1.28 us, ff_cold | met |
| droop, 1 to 2 mA step in 10 ns, worst of four phases | 80 mV at most | 34.7 mV | 55.8 mV, ss_hot | met |
| recovery, back within 15 mV | 0.5 us at most | 0.507 us | 0.507 us, tt | pending |
| supply_tone, 1 MHz on VOUT for 20 mV on VIN at 5 mA | 6 mV at most | 1.57 mV | 4.55 mV, ss_cold | met |
| offset, after auto-zero, 30 mismatch samples | 3 mV at most | 1.7 mV worst sample | 1.7 mV, tt | met |
| az_stability, phase margin of each auto-zero loop | 60 deg at least | 91.9 deg | 76.9 deg, ss_cold | met |
| function_typical, mean VOUT of the loop at 1 mA | 0.885 to 0.915 V | 0.9005 V | 0.9005 V, tt | met |
| function, the same at every corner | 0.885 to 0.915 V | 0.9005 V | 0.8994 V, ff_cold | met |
| quiescent, VIN current at no load | 120 uA at most | 79.1 uA (analog blocks only) | 79.1 uA, tt | met |
| model_droop, model against transistors | 15 % at most | not built | | pending |
| efficiency (stretch), model at 5 mA | 97 % at least | not built | | printed only |
| controller_bench, controller_reset | 0 at most | not built | | pending |
| controller_setup, controller_hold, controller_route | slack 0 at least, 0 violations | not built | | pending |
| phase_gap, non-overlap gap (block budget) | 0.3 to 1 ns | 0.590 ns | 0.384 ns ff_cold, 0.966 ns ss_cold | met |
| phase_supply, phase generator current (block budget) | 15 uA at most | 15.6 uA | 15.6 uA, tt | pending |
| comparator_supply, one copy (block budget) | 30 uA at most | 26.9 uA | 26.9 uA, tt | met |
| comparator_resolve, 1 mV either way (block budget) | 5 ns at most | 2.62 ns | 5.44 ns, ss_cold | pending |
| unit_current, one array unit (block budget) | 610 uA at most | 375 uA | 596 uA, ff_cold | met |
| array_trough, whole array at VIN 21 mV low (block budget) | 5.4 mA at least | 10.96 mA | 5.48 mA, ss_hot | met |
| divider_ratio, error against 0.5 (block budget) | within 0.3 % | -0.0001 % | -0.0001 %, all | met |

The quiescent figure leaves out the controller, which is not simulated as transistors. The kit's typical Liberty puts its 32 flip-flops near 100 uA at 120 MHz CLKC, so the controller must gate its clock before the row can be taken as met for the whole IP (design review R10).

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

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE and `vlnggen`, Verilator, Yosys with read_slang, tclsh, make and g++, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Lints and synthesises the controller, and builds its co-simulation library with `ngspice vlnggen` |
| `make test` | Runs the project's own tests and prints `N passed, N failed` |
| `make loop` | Runs the whole loop at the typical corner for 2 us at 1 mA and prints the mean VOUT and code |
| `make spread` | Runs the power array alone at ss_hot, ss_cold and ff_cold and prints the unit currents |
| `make signoff` | Runs `signoff run` on every configuration in `signoff/` |

CI runs `.ci/run`, which installs its packages, builds everything, runs `make test`, runs `signoff run` on every configuration, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR.

## 4 Files

| Path | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit per block, and the top `wisp_rail.spice` with the controller's d_cosim instance |
| `rtl/` | The controller and its co-simulation wrapper |
| `benches/` | ngspice decks, one per bench of the sign-off configuration |
| `scripts/` | Tcl measurements that turn a deck's waveform table into figures |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Known-answer tests of the measurements, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | Design notes with the failures met, and the design review table |
