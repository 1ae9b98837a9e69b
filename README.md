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

Every figure below was measured by `make test` in the clean-clone CI run of commit ae223da on 2026-12-21, whose verdicts were SIGNOFF PASS for `signoff/cdac.toml` and SIGNOFF OPEN for `signoff/eskar.toml`. In every bench the capacitor array is its extracted layout (capacitance only) and the sampler, drivers and comparator are schematics with the kit's junction estimates. The calibration row has two mismatch samples a corner and the comparator offset row twenty, at tt only in that run. The calibration misses at tt and fast are open and listed in `signoff/pending`. The model, the controller's bench and flow, and the array and controller faults are not built yet.

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| code error after offset and gain fit, tt | at most 1.5 | 0.748 | - | - | LSB |
| code error after offset and gain fit | at most 1.5 | 0.748 | 0.684 | 0.773 | LSB |
| MSB error code against the simulated capacitances, 1% unit draw | at most 1 | 0.631, 1.093 | 0.254, 0.395 | 0.556, 1.020 | code |
| full-scale step tracked to 0.5 LSB | at most 8.3 | 1.553 | 2.504 | 1.235 | ns |
| MSB transition settled to 0.5 LSB | at most 4.0 | 1.060 | 3.304 | 2.459 | ns |
| comparator decision at 1 mV, from the strobe | at most 2.0 | 0.405 | 0.700 | 0.308 | ns |
| comparator noise, estimate from .noise | at most 0.35 | 0.136 | 0.130 | 0.144 | mV |
| analog blocks and reference loads, tt | at most 0.4 | 0.236 | - | - | mW |
| sampled capacitance, smaller side | at least 250 | 352.4 | 381.9 | 319.7 | fF |
| cycles until the boosted drive and the top gate settle | at most 16 | 6 | 10 | 6 | cycles |
| comparator offset, 3 sigma of 20 samples (project row) | within 20 | 13.3 | - | - | code |
| top-plate gate at 90% after its enable (project row) | at most 1.5 | 0.649 | 1.068 | 0.510 | ns |
| largest voltage across a sampler device (project row) | at most 1.5 | 1.369 | 1.422 | 1.452 | V |
| MSB transition, `cdac.toml` | at most 4.0 | 1.060 | 3.304 | 2.459 | ns |
| mid rule, \|C(mid to ground) - 31 C(mid to top)\| (project row) | at most 1 | 0.057 | 0.057 | 0.057 | fF |

The drawn array passes the kit's DRC and matches its schematic in LVS. It measures 93.8 um by 50.5 um (`cdac.area_um2` 4736.9) and adds 437 fF of extracted wiring capacitance. Both planted faults in the configurations were caught: `short_preamp_load` raises the comparator noise at tt, and `bridge_tab_under_mid_stub` moves the mid rule. The offset row now runs at every corner. The clean-clone CI run of the next commit, c4311e1, gave 3-sigma bounds of -13.3 to 12.7, -15.0 to 14.1 and -13.6 to 13.3 codes at tt, slow and fast, and the same figures as above for every other row. It took 37.5 minutes of wall time and 283 CPU minutes. The crossings of the specification's ranges are in the design review.

![CDAC layout](doc/cdac_layout.png)

### Run time

The CI run took 34.7 minutes of wall time and 250 CPU minutes on 8 cores. The two configurations run at once. Each bench's wall time in that run, with the machine shared by all of them:

| Bench | tt | slow | fast |
|---|---|---|---|
| convert | 29.8 | 29.6 | 28.9 |
| calibrate, each sample | 15.9 | 16.8 | 15.6 |
| sampled | 4.4 | 3.9 | 4.5 |
| startup | 4.9 | 4.7 | 5.1 |
| stress | 4.4 | 4.2 | 4.7 |
| top_gate | 4.2 | 4.1 | 4.4 |
| track | 2.9 | 2.8 | 3.0 |
| msb_settle | 2.8 | 2.5 | 2.7 |
| comp_offset, each sample | 0.3 | - | - |
| comp_delay, comp_noise | 0.1 | 0.1 | 0.1 |

All times are in minutes. One decode for both plates of a bit and the KLU solver took convert at tt from 2513 to 1762 CPU seconds with the same codes (`signoff sim` runs of 2026-12-21).

## Use

Two commands, from a clone on a machine of the project's kind (IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Icarus Verilog and `signoff` on the path):

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds the controller for co-simulation and runs the main job, the convert bench at the typical corner (calibration, then eight conversions on transistors), printing its codes and figures |
| `make test` | runs the Python tests, then `signoff run` on both configurations in `signoff/` at once, then prints `signoff/pending` |

`signoff` is the sign-off tool that the project needs. It runs the benches of `signoff/eskar.toml` at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which CI prints.

`signoff/cdac.toml` judges the drawn array alone: DRC, LVS, the MSB transition on the extracted netlist and the mid rule.

Other targets: `make layout` writes the array's GDS into `build/layout/`, `make layout-png` redraws `doc/cdac_layout.png` from it, `make rtl-test` runs the controller's own Icarus testbench, and `make review` runs the design review's recorded checks (R2, R4 and R5 in the design review).

## Repository

| Folder | Contents |
|---|---|
| `spice/` | the analog blocks, one a file: `sampler`, `cdac`, `driver`, `comparator`, and `eskar_core`, which wires them together |
| `benches/` | ngspice benches, the calibrate bench's script, the controller's co-simulation interface |
| `rtl/`, `tb/` | the controller, its Icarus testbench and its d_cosim wrapper |
| `layout/` | the klayout.db script that draws the CDAC array, and the one that takes its picture |
| `eskar/` | Python measurement code: the line fit, the unit mismatch draw, the array's net-to-net capacitances and the calibration codes that they predict |
| `tests/` | pytest cases of the measurement code, planted faults in `tests/faults/` |
| `signoff/` | the two configurations, their locked limits and the pending list |
| `doc/` | design review, design failures, the layout's picture |
