# Controller flow

The controller (rtl/eskar_ctrl.sv) is taken through the stock OpenROAD flow for ihp-sg13g2 at 120 MHz by `python3 flow/run.py`, which is the command of the bench `controller_flow`. The script runs the flow on two threads into `$SIGNOFF_DIR/orfs` (or build/controller_flow/orfs outside signoff), then reads the routed netlist and its extracted parasitics into one OpenSTA session for each corner. The slow and fast sessions give the worst setup and hold slack with the 5% derate of the SDC, and the typical session gives the power, the cell count and the cell area. The figures are printed as `name = number`.

| Figure | Source |
|---|---|
| `setup_slack_ns`, `hold_slack_ns` | worst of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) sessions, also printed per corner |
| `violations` | detailed routing's DRC count plus the nets that fail the antenna check |
| `power_uw` | typical corner (1.2 V, 25 C), vectorless, with `cmp` toggling every other cycle and `rst_n` and `cal_repeats` held |
| `area_um2`, `cells`, `flip_flops` | standard cells of the routed netlist, fillers excluded |
| `flow_minutes` | wall time of the whole script |

The script fails when the flow fails, when a report is missing, or when a figure cannot be read. Its parsers are tested in tests/test_flow_run.py.

## Constraints

The SDC (eskar_ctrl.sdc) takes the corner from `CTRL_CORNER`, because the budget of the analog controls differs between corners. The flow itself loads both corners in one session and repairs against the slow budget, so the fast budget is only checked by the script.

| Port | Constraint |
|---|---|
| `clk` | 8.333 ns, 0.1 ns setup and 0.05 ns hold uncertainty |
| `track`, `top_rst`, `up`, `dn` | arrive within tctrl of the rising edge at the `clk` port (1.4 ns slow, 1.0 ns typical, 0.7 ns fast), the clock tree included |
| `code`, `eoc`, `cal_done`, `cal_error` | 30% of the period to the microcontroller |
| `cmp` | input delay 6.9 ns max and 4.17 ns min, from the comparator's strobe and decision time |
| `rst_n`, `cal_repeats` | one period at most, no hold check |

## Flow settings

The platform's routing tracks miss the cells' grid, so tracks.tcl puts Metal1 to Metal5 on a 0.48 um by 0.42 um grid, and fastroute.tcl lowers the layer capacity by 30%. The clock tree's clusters hold 8 sinks at most because Liberty limits fanout to 8. Timing repair after clock tree synthesis runs in post_cts.tcl, which reads the SDC again with the tree built. Fillers (without decap cells) are placed by fill.tcl before detailed routing.
