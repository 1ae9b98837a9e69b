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

Every figure below is from the schematic (no layout is extracted yet), measured by `signoff run signoff/eskar.toml` in the clean-clone CI run of commit 9047ea5 on 2026-12-20, whose verdict was SIGNOFF OPEN. The calibration row has two mismatch samples a corner. The slow-corner conversion and calibration misses are open and listed in `signoff/pending`: at ss, 1.08 V, -40 C the top-plate switches do not close within a one-cycle `top_rst` pulse. The model, the controller's bench and flow, the layout and the planted faults are not built yet.

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| code error after offset and gain fit, tt | at most 1.5 | 0.364 | - | - | LSB |
| code error after offset and gain fit | at most 1.5 | 0.364 | 467.8 | 0.364 | LSB |
| MSB error code against the top-plate residues, 1% unit draw | at most 1 | 0.4109, 0.1823 | 486.7, 477.7 | 0.3722, 0.3026 | code |
| full-scale step tracked to 0.5 LSB | at most 8.3 | 1.71 | 7.497 | 1.383 | ns |
| MSB transition settled to 0.5 LSB | at most 4.0 | 0.9595 | 3.429 | 1.056 | ns |
| comparator decision at 1 mV, from the strobe | at most 2.0 | 0.3466 | 0.7077 | 0.2468 | ns |
| comparator noise, estimate from .noise | at most 0.35 | 0.2087 | 0.1958 | 0.2164 | mV |
| analog blocks and reference loads, tt | at most 0.4 | 0.2042 | - | - | mW |
| sampled capacitance, smaller side | at least 250 | 413.7 | 449 | 378 | fF |
| cycles until the boosted drive settles | at most 16 | 6 | 10 | 6 | cycles |

## Use

Two commands, from a clone on a machine of the project's kind (IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Icarus Verilog and `signoff` on the path):

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds the controller for co-simulation and runs the main job, the convert bench at the typical corner (calibration, then eight conversions on transistors), printing its codes and figures |
| `make test` | runs the Python tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`signoff` is the sign-off tool that the project needs. It runs the benches of `signoff/eskar.toml` at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which CI prints.

Other targets: `make rtl-test` runs the controller's own Icarus testbench, and `make review` runs the design review's recorded checks (R2, R4 and R5 in `doc/design_review.rst`).

## Repository

| Folder | Contents |
|---|---|
| `spice/` | the analog blocks, one a file: `sampler`, `cdac`, `driver`, `comparator`, and `eskar_core`, which wires them together |
| `benches/` | ngspice benches, the calibrate bench's script, the controller's co-simulation interface |
| `rtl/`, `tb/` | the controller, its Icarus testbench and its d_cosim wrapper |
| `eskar/` | Python measurement code: the line fit, the unit mismatch draw, the expected calibration codes |
| `tests/` | pytest cases of the measurement code, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures |
