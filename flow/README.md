# Controller flow

The controller (rtl/eskar_ctrl.sv) is taken through the stock OpenROAD flow for ihp-sg13g2 at 120 MHz by `python3 flow/run.py`, which is the command of the bench `controller_flow`. The script runs the flow on two threads into `$SIGNOFF_DIR/orfs` (or build/controller_flow/orfs outside signoff), then reads the routed netlist and its extracted parasitics into one OpenSTA session for each corner. The slow and fast sessions give the worst setup and hold slack with the 5% derate of the SDC, and the typical sessions give the power, the cell count and the cell area. The figures are printed as `name = number`.

| Figure | Source |
|---|---|
| `setup_slack_ns`, `hold_slack_ns` | worst of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) sessions, also printed per corner |
| `violations` | detailed routing's DRC count plus the nets that fail the antenna check |
| `power_uw` | typical corner (1.2 V, 25 C), from the activity of the gate-level testbench in continuous conversion |
| `power_clock_uw`, `power_sequential_uw`, `power_combinational_uw` | `power_uw` split into the clock tree (clock gates included), the flip-flops and the logic |
| `idle_power_uw` | the same, in single-mode idle with the clock running |
| `pd_power_uw` | the same, in power-down with the clock running |
| `vectorless_power_uw` | typical corner, vectorless, with `cmp` toggling every other cycle and the other inputs held |
| `area_um2`, `cells`, `flip_flops` | standard cells of the routed netlist, fillers excluded |
| `flow_minutes` | wall time of the whole script |

The script fails when the flow fails, when a report or a window of the testbench is missing, or when a figure cannot be read. Its parsers are tested in tests/test_flow_run.py.

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk` | in | 120 MHz clock, free-running |
| `rst_n` | in | asynchronous reset, active low |
| `cmp` | in | comparator decision |
| `cal_repeats` | in | 1, 2, 4 or 8 repeats of each calibration step |
| `pd` | in | power-down, asynchronous to `clk` |
| `cont` | in | 1 for frames back to back, 0 for single conversions |
| `start` | in | in single mode, a rising edge starts one frame |
| `track`, `top_rst`, `up`, `dn` | out | array and sampler controls |
| `boost_en` | out | the sampler's booster pumps in every cycle where it is high |
| `comp_en` | out | the comparator's bias and strobe run while it is high |
| `code`, `eoc`, `cal_done`, `cal_error` | out | result and status |

## Power modes

`pd`, `cont` and `start` each pass a two-flop synchronizer, so a change at the pin acts at the third rising edge after it. After reset with `pd` low the controller waits 16 cycles, calibrates and raises `cal_done` on the edge that stores the last correction. The first track follows on that edge when `cont` is high; otherwise the controller goes idle.

| Event | Cycles |
|---|---|
| `rst_n` released to `cal_done` and first track | 16 + 88 × repeats + 2 |
| `start` rising at the pin to track, from idle | 3 to 4 cycles (the 4th edge), the last with `comp_en` high (`BIAS_CYCLES`) |
| `cont` rising at the pin to track, from idle | the same, with the same bias wake-up |
| `pd` rising at the pin to the power-down outputs | 3 edges |
| `pd` falling at the pin to track, calibrated and `cont` high | 15 edges, 12 of them counted with `boost_en`, `comp_en` and `top_rst` high (`WAKE_CYCLES`) |
| track to `eoc` | 11 edges, `eoc` high for one cycle |

In power-down `track` and every plate are low, `top_rst` is high and both enables are low. A frame in progress is dropped without `eoc`, and the corrections are kept. A calibration interrupted by `pd`, or a reset released with `pd` high, starts again from the 16-cycle wait once `pd` falls. In single-mode idle the plates rest as in power-down, `comp_en` is low and `boost_en` is high for one cycle in 16 (`IDLE_PUMP_CYCLES`). A single frame keeps `boost_en` high only in its tracking cycle, and drops `comp_en` for its reset cycle, which also decides that the frame is the last one. `start` is ignored until `cal_done`, during calibration, a frame, the wake count and the bias wake-up. Its rise is judged as it leaves the synchronizer, so a rise in the last two cycles of a frame starts the next one. `cont` is read in the last bit cycle of a frame, so when it falls the running frame, or the one that begins within three cycles, ends normally.

The clock is gated by the kit's clock-gating cell (sg13g2_lgcp_1), instantiated in the RTL, which yosys links to its Liberty cell. Only the synchronizers, the wake state and the enables run on the free clock. The wake counter has its own gate and runs only while it counts. The sequencer, the correction, the code and two groups of plate registers each have a gate that opens only in the steps that change them, and the calibration registers have one that opens only during calibration. Simulation needs the kit's Verilog models (sg13g2_stdcell.v and sg13g2_udp.v).

## Power from activity

The gate-level testbench (tb/eskar_ctrl_power_tb.sv) drives the routed netlist with the kit's cell models around the core model (model/eskar_core_model.sv). It resets the controller, calibrates with one repeat and records one window of 640 cycles in its own VCD: continuous conversion of a slow triangle, single-mode idle after `cont` falls, or power-down after `pd` rises. The script runs it once a window, checks from its summary line that the window shows its mode, and reads each VCD with `read_vcd -scope eskar_ctrl_power_tb/dut` into a typical session before `report_power`. The clock tree has no delay in simulation, so the script gives every flip-flop and latch of its copy of the cell models a clock-to-output delay of 0.1 ns.

| Mode | Power (clean-clone CI run of e905902) |
|---|---|
| continuous conversion | 909.8 uW, of it 251.5 uW clock tree, 372.1 uW flip-flops, 286.2 uW logic |
| single-mode idle | 296.4 uW |
| power-down | 220.0 uW |

In idle and power-down nearly all of the power is the free-running clock's tree, the clock gates' own clock pins, the synchronizers and the wake state. It scales with the clock, not with the conversion rate, and only stopping the clock removes it.

## Constraints

The SDC (eskar_ctrl.sdc) takes the corner from `CTRL_CORNER`, because the budget of the analog controls differs between corners. The flow itself loads both corners in one session and repairs against the slow budget, so the fast budget is only checked by the script.

| Port | Constraint |
|---|---|
| `clk` | 8.333 ns, 0.1 ns setup and 0.05 ns hold uncertainty |
| `track`, `top_rst`, `up`, `dn`, `boost_en`, `comp_en` | arrive within tctrl of the rising edge at the `clk` port (1.4 ns slow, 1.0 ns typical, 0.7 ns fast), the clock tree included |
| `code`, `eoc`, `cal_done`, `cal_error` | 30% of the period to the microcontroller |
| `cmp` | input delay 6.9 ns max and 4.17 ns min, from the comparator's strobe and decision time |
| `rst_n`, `pd`, `cont`, `start`, `cal_repeats` | one period at most, no hold check |

## Flow settings

The platform's routing tracks miss the cells' grid, so tracks.tcl puts Metal1 to Metal5 on a 0.48 um by 0.42 um grid, and fastroute.tcl lowers the layer capacity by 30%. The clock tree's clusters hold 8 sinks at most because Liberty limits fanout to 8. Clock tree synthesis builds one tree behind each clock gate and inserts no delay buffers to balance them, because every buffer in front of a gate adds to the analog outputs' latency. The tree is built of sg13g2_buf_8 in practice, because a tree of sg13g2_buf_4 (about 70 uW less in continuous conversion) puts the analog outputs 0.13 ns beyond tctrl at slow. Timing repair after clock tree synthesis runs in post_cts.tcl, which reads the SDC again with the tree built. Fillers (without decap cells) are placed by fill.tcl before detailed routing.
