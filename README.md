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

Every figure below was measured by `make test` in the clean-clone CI run of commit 18db68a on 2026-12-21, whose verdicts were SIGNOFF PASS for `signoff/cdac.toml` and SIGNOFF OPEN for `signoff/eskar.toml`. In every bench the capacitor array is its extracted layout (capacitance only) and the sampler, drivers and comparator are schematics with the kit's junction estimates, so each figure of the table is marked "extracted array". The calibration row has two mismatch samples a corner and the comparator offset row twenty. Every row of the specification that the transistor benches judge is met at every corner. The model, the controller's bench and flow, and the array and controller faults are not built yet, and `signoff/pending` lists them.

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| code error after offset and gain fit, tt | at most 1.5 | 0.428 | - | - | LSB | extracted array |
| code error after offset and gain fit | at most 1.5 | 0.428 | 0.684 | 0.428 | LSB | extracted array |
| MSB error code against the simulated capacitances, 1% unit draw | at most 1 | 0.258, 0.372 | 0.308, 0.346 | 0.556, 0.520 | code | extracted array |
| full-scale step tracked to 0.5 LSB | at most 8.3 | 1.557 | 2.509 | 1.240 | ns | extracted array |
| MSB transition settled to 0.5 LSB | at most 4.0 | 1.032 | 3.057 | 2.524 | ns | extracted array |
| comparator decision at 1 mV, from the strobe | at most 2.0 | 0.405 | 0.700 | 0.308 | ns | extracted array |
| comparator noise, estimate from .noise | at most 0.35 | 0.136 | 0.130 | 0.144 | mV | extracted array |
| analog blocks and reference loads, tt | at most 0.4 | 0.237 | - | - | mW | extracted array |
| sampled capacitance, smaller side | at least 250 | 352.4 | 381.4 | 319.8 | fF | extracted array |
| cycles until the boosted drive and the top gate settle | at most 16 | 6 | 10 | 7 | cycles | extracted array |
| comparator offset, 3 sigma of 20 samples (project row) | within 20 | -13.3..12.7 | -15.0..14.1 | -13.6..13.2 | code | extracted array |
| top-plate gate at 90% after its enable (project row) | at most 1.5 | 0.645 | 1.068 | 0.509 | ns | extracted array |
| largest voltage across a sampler device (project row) | at most 1.5 | 1.369 | 1.423 | 1.452 | V | extracted array |
| MSB transition, `cdac.toml` | at most 4.0 | 1.032 | 3.058 | 2.525 | ns | extracted array alone |
| mid rule, \|C(mid to ground) - 31 C(mid to top)\| (project row) | at most 1 | 0.057 | 0.057 | 0.057 | fF | extracted array alone |

The drawn array passes the kit's DRC and matches its schematic in LVS. It measures 93.8 um by 50.5 um (`cdac.area_um2` 4736.9) and adds 437 fF of extracted wiring capacitance. Both planted faults in the configurations were caught: `short_preamp_load` raises the comparator noise at tt, and `bridge_tab_under_mid_stub` moves the mid rule. The crossings of the specification's ranges are in the design review.

The top plates keep 0.906, 0.874 and 0.848 of the signal at tt, slow and fast (comp_offset's attenuation, nominal devices, block runs of 2026-12-21), so the fast corner is short of the 0.87 target; `signoff/pending` lists it.

![CDAC layout](doc/cdac_layout.png)

### Run time

The CI run took 31.2 minutes of wall time and 239 CPU minutes on 8 cores. The two configurations run at once. Each bench's wall time in that run, with the machine shared by all of them:

| Bench | tt | slow | fast |
|---|---|---|---|
| convert | 27.6 | 27.9 | 26.2 |
| calibrate, each sample | 15.1, 14.4 | 15.0, 15.3 | 13.9, 13.4 |
| sampled | 4.5 | 4.3 | 4.5 |
| startup | 5.2 | 4.2 | 4.3 |
| stress | 2.4 | 2.4 | 2.6 |
| top_gate | 2.4 | 2.4 | 2.5 |
| track | 2.3 | 2.6 | 3.1 |
| msb_settle | 2.4 | 2.6 | 2.6 |
| comp_offset, each sample | 0.2 to 0.3 | 0.2 | 0.1 to 0.2 |
| comp_delay, comp_noise | 0.1 | 0.1 | 0.1 |

All times are in minutes, taken from the run folders' log times. One decode for both plates of a bit and the KLU solver took convert at tt from 2513 to 1762 CPU seconds with the same codes (`signoff sim` runs of 2026-12-21). The whole CI run is within the 120-minute limit but not within the 30-minute aim, and convert takes 26 to 28 minutes a corner against the aim of 15.

## Use

Two commands, from a clone on a machine of the project's kind (IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Icarus Verilog and `signoff` on the path):

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds the controller for co-simulation and runs the main job, the convert bench at the typical corner (calibration, then eight conversions on transistors), printing its codes and figures |
| `make test` | runs the Python tests, then `signoff run` on both configurations in `signoff/` at once, then prints `signoff/pending` |

`signoff` is the sign-off tool that the project needs. It runs the benches of `signoff/eskar.toml` at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which CI prints.

`signoff/cdac.toml` judges the drawn array alone: DRC, LVS, the MSB transition on the extracted netlist and the mid rule.

Other targets:

| Command | What it does |
|---|---|
| `make rtl-test` | runs the controller's Icarus testbench and reset test around the core model |
| `make layout` | writes the array's GDS into `build/layout/` |
| `make layout-png` | redraws `doc/cdac_layout.png` from it |
| `make plots` | runs the model bench at tt with nominal devices and redraws the datasheet's spectrum and linearity plots in `doc/` |
| `make model-sweep` | runs the model over 64 fixed seeds at tt, slow and fast and writes `doc/model_sweep.csv` |
| `make review` | runs the design review's recorded checks (R2, R4 and R5 in the design review) |

A code record can be judged the same way as the model's, one code a line: `python3 -m eskar.metrics sine FILE` prints `sndr_db`, `enob` and `sfdr_db` of a coherent sine, and `python3 -m eskar.metrics ramp FILE` prints `dnl_lsb` and `inl_lsb` of a ramp that overdrives both ends.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | the analog blocks, one a file: `sampler`, `cdac`, `driver`, `comparator`, and `eskar_core`, which wires them together |
| `benches/` | ngspice benches, the scripts of the command benches (calibrate, model, controller), the controller's co-simulation interface |
| `model/` | the real-number model of the analog core and the testbench that converts records with it |
| `rtl/`, `tb/` | the controller, its Icarus testbench and reset test, and its d_cosim wrapper |
| `flow/` | the stock OpenROAD flow's configuration, SDC and script for the controller |
| `layout/` | the klayout.db script that draws the CDAC array, and the one that takes its picture |
| `eskar/` | Python: SNDR, DNL and INL, the line fit, the unit mismatch draw, the array's net-to-net capacitances, the model's parameters, the sampler's delay fit and the datasheet plots |
| `tests/` | pytest cases of the Python code, planted faults in `tests/faults/` |
| `signoff/` | the two configurations, their locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots and the model sweep |
