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
            |  eskar_ctrl: SAR sequence, calibration, D_cal           |<-+-- clk, rst_n, cal_repeats
            +-------------------------------------------------------+--> code[9:0], eoc, cal_done, cal_error
```

## Results

Every figure below was measured by `make test` in the clean-clone CI run of commit a8998ef on 2026-12-21, whose verdicts were SIGNOFF PASS for both `signoff/eskar.toml` and `signoff/cdac.toml`. In every transistor bench the capacitor array is its extracted layout (capacitance only) and the sampler, drivers and comparator are schematics with the kit's junction estimates ("extracted array"). Model figures come from the real-number model with parameters from block runs at the same corner and mismatch sample. The datasheet (`doc/datasheet.rst`) gives the conditions, the model's figures for each sample and the controller's area and power.

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| code error after offset and gain fit, tt | at most 1.5 | 0.428 | - | - | LSB | extracted array |
| code error after offset and gain fit | at most 1.5 | 0.428 | 0.523 | 0.428 | LSB | extracted array |
| MSB error code against the simulated capacitances, 1% unit draw | at most 1 | 0.265, 0.459 | 0.566, 0.443 | 0.308, 0.387 | code | extracted array |
| full-scale step tracked to 0.5 LSB | at most 8.3 | 1.557 | 2.509 | 1.241 | ns | extracted array |
| MSB transition settled to 0.5 LSB | at most 4.0 | 1.033 | 3.057 | 2.522 | ns | extracted array |
| comparator decision at 1 mV, from the strobe | at most 2.0 | 0.405 | 0.700 | 0.308 | ns | extracted array |
| comparator noise, estimate from .noise | at most 0.35 | 0.136 | 0.130 | 0.144 | mV | extracted array |
| analog blocks and reference loads, tt | at most 0.4 | 0.237 | - | - | mW | extracted array |
| sampled capacitance, smaller side | at least 250 | 352.4 | 381.4 | 319.8 | fF | extracted array |
| cycles until the boosted drive and the top gate settle | at most 16 | 6 | 10 | 7 | cycles | extracted array |
| SNDR after calibration, 4.89 MHz at -0.5 dBFS, two samples | at least 56 | 57.46, 57.57 | 57.33, 58.20 | 57.31, 57.96 | dB | model |
| SNDR, stretch row | at least 58 | 57.46, 57.57 | 57.33, 58.20 | 57.31, 57.96 | dB | model |
| DNL after calibration, stretch row | at most 0.5 | 1.0, 1.0 | 1.0, 1.0 | 1.0, 1.0 | LSB | model |
| model codes against transistor codes, eight DC inputs | at most 1 | 1 | - | - | LSB | model, extracted array |
| controller testbench failures | at most 0 | 0 | - | - | failures | RTL, Icarus |
| controller outputs unknown after reset | at most 0 | 0 | - | - | outputs | RTL, Icarus |
| controller setup slack at 120 MHz, slow and fast, 5% derate | at least 0 | 0.095 | - | - | ns | routed controller |
| controller hold slack, slow and fast, 5% derate | at least 0 | 0.127 | - | - | ns | routed controller |
| controller violations after detailed routing | at most 0 | 0 | - | - | violations | routed controller |
| comparator offset, 3 sigma of 20 samples (project row) | within 20 | -12.8..12.3 | -14.5..13.6 | -13.1..12.8 | code | extracted array |
| top-plate gate at 90% after its enable (project row) | at most 1.5 | 0.645 | 1.068 | 0.510 | ns | extracted array |
| largest voltage across a sampler device (project row) | at most 1.5 | 1.369 | 1.423 | 1.453 | V | extracted array |
| MSB transition, `cdac.toml` | at most 4.0 | 1.032 | 3.058 | 2.522 | ns | extracted array alone |
| mid rule, \|C(mid) - 32 C_B L/M\| (project row) | at most 1 | 0.086 | 0.086 | 0.086 | fF | extracted array alone |

The two stretch rows are printed and gate nothing. The SNDR of 58 dB is met in one of the six samples, and the DNL is 1 LSB, a missing code where the rounded correction of the calibrated capacitors steps across a major transition. The DNL row read no value in that run, because the model bench printed the worst DNL with its sign (-1.000 in every run); it now prints the size as `dnl_lsb`. The drawn array passes the kit's DRC and matches its schematic in LVS. It measures 93.8 um by 50.5 um (`cdac.area_um2` 4736.9). The routed controller holds 1834 cells, 209 of them flip-flops, in 28458 um2, and draws about 2.7 mW at 120 MHz (vectorless, typical corner), reported apart from the analog blocks. All four planted faults were caught.

The top plates keep 0.866 and 0.871 of the signal at fast in the model bench's block runs (0.848 in comp_offset's attenuation), so the fast corner is at or just short of the 0.87 target; `signoff/pending` lists it.

![CDAC layout](doc/cdac_layout.png)

### Run time

The CI run took 49.8 minutes of wall time and 270 CPU minutes on 8 cores, with two model bench runs outside CI on the machine for its first 10 minutes. The two configurations run at once. Each bench's wall time in that run, with the machine shared by all of them:

| Bench | tt | slow | fast |
|---|---|---|---|
| convert | 25.6 | 25.7 | 25.0 |
| calibrate, each sample | 15.6, 15.1 | 16.1, 15.9 | 15.1, 10.8 |
| model, each sample | 5.9, 5.7 | 5.7, 6.1 | 5.5, 5.7 |
| sampled | 3.4 | 3.3 | 3.5 |
| startup | 3.6 | 3.5 | 3.8 |
| stress | 3.2 | 3.0 | 3.4 |
| top_gate | 3.0 | 3.0 | 3.3 |
| track | 2.1 | 2.1 | 2.4 |
| msb_settle | 2.1 | 2.0 | 2.2 |
| comp_offset, each sample | 0.2 | 0.2 | 0.2 |
| comp_delay, comp_noise | 0.1 | 0.1 | 0.1 |

All times are in minutes, taken from the run folders' log times. The controller's bench took 1 s and its flow 5.8 minutes; the faults took 14.7 minutes together, most of it the six model runs of the array fault. The whole CI run is within the 120-minute limit but not within the 30-minute aim, and convert takes 25 to 26 minutes a corner against the aim of 15.

## Use

Two commands, from a clone on a machine of the project's kind (IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Icarus Verilog and `signoff` on the path):

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds the controller for co-simulation and runs the main job, the convert bench at the typical corner (calibration, then eight conversions on transistors), printing its codes and figures |
| `make test` | runs the Python tests, then `signoff run` on the five configurations in `signoff/` at once, then prints `signoff/pending` |

`signoff` is the sign-off tool that the project needs. It runs the benches of `signoff/eskar.toml` at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which CI prints.

Each drawn block also has a configuration of its own that judges it alone, with the other blocks as schematics: DRC, LVS and one row on its extracted netlist.

| Configuration | Cells drawn | Row on the block alone |
|---|---|---|
| `signoff/cdac.toml` | cdac | MSB transition, and the mid rule (project row) |
| `signoff/comparator.toml` | comparator | comparator decision at 1 mV |
| `signoff/sampler.toml` | sampler | full-scale step tracked to 0.5 LSB |
| `signoff/driver.toml` | driver_u1, driver_u2, driver_u4, driver_u8, driver_u16 | MSB transition on driver_u16 |

Other targets:

| Command | What it does |
|---|---|
| `make rtl-test` | runs the controller's Icarus testbench and reset test around the core model |
| `make layout` | writes every drawn block's GDS into `build/layout/` |
| `make layout-png` | redraws the layout pictures in `doc/` from them |
| `make plots` | runs the model bench at tt with nominal devices and redraws the datasheet's spectrum and linearity plots in `doc/` |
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
| `layout/` | one klayout.db script a drawn block (`cdac`, `comparator`, `sampler`, `driver` for the five sizes), their few shared helpers in `kit.py`, and the script that takes a layout's picture |
| `eskar/` | Python: SNDR, DNL and INL, the line fit, the unit mismatch draw, the array's net-to-net capacitances, the model's parameters, the sampler's delay fit and the datasheet plots |
| `tests/` | pytest cases of the Python code, planted faults in `tests/faults/` |
| `signoff/` | the five configurations, their locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots and the model sweep |
