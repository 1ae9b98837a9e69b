# eskar

eskar is a 10-bit, 10 MS/s fully differential SAR ADC hard macro for a microcontroller's analog subsystem, on IHP SG13G2 with sg13_lv devices and cap_cmim capacitors. It samples on the bottom plates of a split capacitor DAC through clock-boosted bootstrapped switches, switches the array around VCM, and calibrates its four largest capacitors at power-up by quantizing their mismatch with its own LSB segment. One 120 MHz clock runs a 12-cycle frame: tracking, ten bit cycles and a reset cycle.

```
  vip --+   +-----------+ bp_p[5:0]  +-------------------+ top_p  +------------+
        +-->|  sampler  |----------->|       cdac        |------->| comparator |--> cmp
  vin --+   | bootstrap |----------->| M5..M0 | B | L5..L1|------->| StrongARM, |
            | booster   | bp_n[5:0]  |     per side      | top_n  | SR latch   |
  vcm ----->| top reset |--top,mid-->+-------------------+        +-----^------+
  clk ----->+--^-----^--+              ^ 22 bottom plates               | clk
               |     |  hold           |                                |
            track top_rst       +------+------+                         |
               |     |          | driver x22  |<-- vrefp vrefn vcm      |
               |     |          +------^------+                         |
               |     |            up[10:0] dn[10:0]                     |
            +--+-----+-----------------+-----------------------------+  |
            |  eskar_ctrl: SAR sequence, calibration, D_cal           |<-+-- clk, rst_n, cal_repeats, pd, cont, start
            +-------------------------------------------------------+--> code[9:0], eoc, cal_done, cal_error
```

## Results

Every figure below was measured by `make test` in the clean-clone CI run of commit 4c8e44b on 2026-12-24. In every transistor bench the whole core is its extracted layout (capacitance only): the sampler, the array, the eleven drivers and the comparator are each drawn, checked by DRC and LVS and extracted ("whole core extracted"). The rows of a block's own configuration simulate that block extracted with the other blocks as schematics ("block extracted"). Model figures come from the real-number model with parameters from block runs of the whole extracted core at the same corner and mismatch sample. The datasheet (`doc/datasheet.rst`) gives the conditions, the model's figures for each sample and the controller's area and power.

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| code error after offset and gain fit, tt | at most 1.5 | 0.407 | - | - | LSB | whole core extracted |
| code error after offset and gain fit, eight inputs back to back and two single | at most 1.5 | 0.407 | 0.599 | 0.544 | LSB | whole core extracted |
| MSB error code against the simulated capacitances, 1% unit draw | at most 1 | 0.522, 0.168 | 0.421, 0.446 | 0.336, 0.373 | code | whole core extracted |
| full-scale step tracked to 0.5 LSB | at most 8.3 | 2.809 | 4.557 | 2.099 | ns | whole core extracted |
| MSB transition settled to 0.5 LSB | at most 4.0 | 1.406 | 3.864 | 2.642 | ns | whole core extracted |
| comparator decision at 1 mV, from the strobe | at most 2.0 | 0.498 | 0.876 | 0.373 | ns | whole core extracted |
| comparator noise, estimate from .noise | at most 0.35 | 0.136 | 0.130 | 0.142 | mV | whole core extracted |
| analog blocks and reference loads, tt | at most 0.4 | 0.299 | - | - | mW | whole core extracted |
| sampled capacitance, smaller side | at least 250 | 359.9 | 450.2 | 324.4 | fF | whole core extracted |
| cycles until the boosted drive and the top gate settle | at most 16 | 5 | 8 | 4 | cycles | whole core extracted |
| SNDR after calibration, 4.89 MHz at -0.5 dBFS, two samples | at least 56 | 58.97, 57.89 | 58.47, 58.58 | 58.60, 57.83 | dB | model |
| SNDR, stretch row | at least 58 | 58.97, 57.89 | 58.47, 58.58 | 58.60, 57.83 | dB | model |
| DNL after calibration, stretch row | at most 0.5 | 0.419, 1.000 | 1.000, 0.550 | 0.483, 1.000 | LSB | model |
| model codes against transistor codes, ten DC inputs | at most 1 | 1 | - | - | LSB | model, whole core extracted |
| controller testbench failures | at most 0 | 0 | - | - | failures | RTL, Icarus |
| controller outputs unknown after reset | at most 0 | 0 | - | - | outputs | RTL, Icarus |
| controller setup slack at 120 MHz, slow and fast, 5% derate | at least 0 | 0.081 | - | - | ns | routed controller |
| controller hold slack, slow and fast, 5% derate | at least 0 | 0.053 | - | - | ns | routed controller |
| controller violations after detailed routing | at most 0 | 0 | - | - | violations | routed controller |
| controller power in continuous conversion, from its testbench's activity (project row) | at most 1000 | 909.8 | - | - | uW | routed controller |
| comparator offset, 3 sigma of 20 samples (project row) | within 20 | -11.06..10.64 | -12.73..11.73 | -10.96..11.27 | code | whole core extracted |
| top-plate gate at 90% after its enable (project row) | at most 1.5 | 1.129 | 0.795 | 0.855 | ns | whole core extracted |
| largest voltage across a sampler device (project row) | at most 1.5 | 1.388 | 1.486 | 1.464 | V | whole core extracted |
| power-down current, analog supply and references, clock running (project row) | at most 1 | 0.474 | (0.264) | (2.514) | uA | whole core extracted |
| cycles from pd's release until vb, the top gate and the bias stay within 2% (project row) | at most 12 | 5 | 9 | 4 | cycles | whole core extracted |
| analog idle power in single mode, clock running (project row) | at most 25 | 5.35 | (4.28) | (8.08) | uW | whole core extracted |
| analog energy of one single frame above idle, its bias cycle included (project row) | at most 24 | 23.58 | (13.87) | (40.76) | pJ | whole core extracted |
| MSB transition, `cdac.toml` | at most 4.0 | 1.027 | 3.058 | 2.181 | ns | array extracted |
| mid rule, \|C(mid) - 32 C_B L/M\| (project row) | at most 1 | 0.086 | 0.086 | 0.086 | fF | array extracted |
| comparator decision at 1 mV, `comparator.toml` | at most 2.0 | 0.497 | 0.874 | 0.372 | ns | comparator extracted |
| full-scale step tracked to 0.5 LSB, `sampler.toml` | at most 8.3 | 2.703 | 4.433 | 2.003 | ns | sampler extracted |
| the same at ss, 1.08 V, -40 C with bcs passives, `sampler.toml` (project corner) | at most 8.3 | - | 4.576 | - | ns | sampler extracted |
| MSB transition, `driver.toml` | at most 4.0 | 1.103 | 3.388 | 2.375 | ns | drivers extracted |

The stretch rows are printed and gate nothing: 58 dB is met in four of the six samples and 0.5 LSB of DNL in two, and `signoff/pending` holds both with their cause. The SNDR row keeps at least 1.83 dB of margin (57.83 dB at fast in the second sample), and in the model bench the sampler's tracking delay changes by 5.6 to 17.2 ps over the input range. Figures in parentheses are printed by the benches at corners where the row does not apply. The top plates keep 0.876 to 0.915 of the signal in the model bench's M1 step (0.877 to 0.938 in comp_offset's attenuation), at or above the target of 0.87 in every sample. The sampled capacitance at slow, 450.2 fF, is above the array's own 373 fF: that bench tracks in every other cycle, under which the drawn booster sags at slow, and the charge of the cycle without a step no longer cancels the drift. The largest device voltage at slow, 1.486 V, is on the bootstrap's precharge cascode (`xpa12`, between the boosted gate and its precharge node), with 14 mV of margin. The routed controller holds 2027 cells, 220 of them flip-flops, in 30084 um2. Its clock is gated, and from its testbench's activity at the typical corner it draws 909.8 uW in continuous conversion, 296.4 uW in single-mode idle and 220.0 uW in power-down, nearly all of the last two in its free-running clock network. At 10 MS/s the macro draws 1209 uW (299 uW analog) and at 100 kS/s in single mode 310 uW, most of it the controller's idle power (`doc/power_rate.png`).

Each drawn block passes the kit's DRC and matches its schematic in LVS in its own configuration. The kit's deck, as `signoff` runs it, reads the wide-line spacing rules (M1.e, and Mn.e on Metal2 to Metal5) only between separate shapes, so `tests/test_wide_space.py` also holds every drawn block to them within one merged shape, notches included (`layout/wide_space.py`, with the kit's values):

| Block | Area (um2) | Extracted wiring (fF) |
|---|---|---|
| cdac | 4736.9 | 437.2 |
| comparator | 3093.2 | 189.8 |
| sampler | 14117.0 | 611.4 |
| driver_u1, driver_u2, driver_u4, driver_u8, driver_u16 | 1016.7 each | 161.9, 162.8, 166.8, 172.5, 182.9 |

The five driver sizes share one footprint, so the eleven drivers, the array, the comparator and the sampler add up to 0.0331 mm2 before they are assembled, above the plan's 0.03 mm2 for the core.

![CDAC layout](doc/cdac_layout.png)
![Comparator layout](doc/comparator_layout.png)
![Sampler layout](doc/sampler_layout.png)
![Driver layout, driver_u16](doc/driver_layout.png)

### Run time

The CI run took 67.2 minutes of wall time and 345.9 CPU minutes (344.3 user and 1.6 sys) on 8 cores, with no other work on the machine. The five configurations run at once. Each bench's wall time in that run, with the machine shared by all of them:

| Bench | tt | slow | fast |
|---|---|---|---|
| convert | 24.3 | 25.1 | 24.3 |
| calibrate, each sample | 11.8, 12.1 | 12.6, 12.7 | 11.9, 9.8 |
| model, each sample | 11.3, 11.2 | 11.4, 10.9 | 11.2, 11.0 |
| wake_up | 4.1 | 3.6 | 3.8 |
| sampled | 3.1 | 3.1 | 3.4 |
| startup | 0.5 | 0.7 | 0.5 |
| stress | 2.8 | 2.8 | 3.1 |
| top_gate | 2.8 | 2.8 | 3.0 |
| track | 1.8 | 2.0 | 1.9 |
| msb_settle | 1.7 | 1.7 | 1.9 |
| comp_offset, each sample | 0.3 to 0.4 | 0.3 to 0.4 | 0.3 to 0.4 |
| comp_delay, comp_noise | 0.1 | 0.1 to 0.2 | 0.1 |

All times are in minutes, taken from the run folders' file times. The rows took 38.5 minutes and the faults 28.5 minutes, most of the latter the six model runs of the array fault; the controller's flow took 5.5 minutes. The clean-clone CI run of 11c2b70, whose transistor netlists differ from these only in the drivers' rail ties, took 116.6 minutes and 604.3 CPU minutes on a slower host, with the controller's flow at 8.9 minutes for the same logic. The run is within the 120-minute limit, and outside the 30-minute aim and the 75-minute budget of the power modes.

## Use

Two commands, from a clone on a machine of the project's kind (IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Icarus Verilog and `signoff` on the path):

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds the controller for co-simulation and runs the main job, the convert bench at the typical corner (calibration, then eight conversions back to back and two single ones on transistors), printing its codes and figures |
| `make test` | runs the Python tests, then `signoff run` on the five configurations in `signoff/` at once, then prints `signoff/pending` |

`signoff` is the sign-off tool that the project needs. It runs the benches of `signoff/eskar.toml` at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which CI prints.

Each drawn block also has a configuration of its own that judges it alone, with the other blocks as schematics: DRC, LVS and one row on its extracted netlist.

| Configuration | Cells drawn | Row on the block alone |
|---|---|---|
| `signoff/cdac.toml` | cdac | MSB transition, and the mid rule (project row) |
| `signoff/comparator.toml` | comparator | comparator decision at 1 mV |
| `signoff/sampler.toml` | sampler | full-scale step tracked to 0.5 LSB, also at ss, 1.08 V, -40 C with bcs passives |
| `signoff/driver.toml` | driver_u1, driver_u2, driver_u4, driver_u8, driver_u16 | MSB transition on driver_u16 |

Other targets:

| Command | What it does |
|---|---|
| `make rtl-test` | runs the controller's Icarus testbench and reset test around the core model |
| `make layout` | writes every drawn block's GDS into `build/layout/` |
| `make layout-png` | redraws the layout pictures in `doc/` from them |
| `make plots` | runs the model bench at tt with nominal devices and redraws the datasheet's spectrum and linearity plots in `doc/` |
| `make power-plot` | runs the convert bench and the controller's flow at tt and redraws the macro's power against its conversion rate in `doc/power_rate.png` |
| `make model-sweep` | runs the model over 64 fixed seeds at tt, slow and fast and writes `doc/model_sweep.csv` |
| `make review` | runs the design review's recorded checks (R2, R4 and R5 in the design review) |

A code record can be judged the same way as the model's, one code a line: `python3 -m eskar.metrics sine FILE` prints `sndr_db`, `enob` and `sfdr_db` of a coherent sine, and `python3 -m eskar.metrics ramp FILE` prints `dnl_lsb` and `inl_lsb` of a ramp that overdrives both ends.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | the analog blocks, one a file: `sampler`, `cdac`, `driver` (its five drawn sizes `driver_u1` to `driver_u16`), `comparator`, and `eskar_core`, which holds only the wires between them |
| `benches/` | ngspice benches, the scripts of the command benches (calibrate, model, controller), the controller's co-simulation interface |
| `model/` | the real-number model of the analog core and the testbench that converts records with it |
| `rtl/`, `tb/` | the controller, its Icarus testbench and reset test, and its d_cosim wrapper |
| `flow/` | the stock OpenROAD flow's configuration, SDC and script for the controller |
| `layout/` | one klayout.db script a drawn block (`cdac`, `comparator`, `sampler`, `driver` for the five sizes), their few shared helpers in `kit.py`, the script that takes a layout's picture, and `wide_space.py`, the wide-line spacing check within one shape |
| `eskar/` | Python: SNDR, DNL and INL, the line fit, the unit mismatch draw, the array's net-to-net capacitances, the model's parameters, the sampler's delay fit and the datasheet plots |
| `tests/` | pytest cases of the Python code and of the drawn blocks' wide-line spacing, planted faults in `tests/faults/` |
| `signoff/` | the five configurations, their locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots and the model sweep |
