`timescale 1ps/1ps

module eskar_ctrl_power_tb;

  localparam int HALF_PERIOD = 4167;
  localparam int WINDOW_CYCLES = 640;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp;
  logic [1:0]  cal_repeats = 2'd0;
  logic        pd = 1'b0;
  logic        cont = 1'b1;
  logic        start = 1'b0;
  logic        track, top_rst, eoc, cal_done, cal_error;
  logic        boost_en, comp_en;
  logic [10:0] up, dn;
  logic [9:0]  code;

  eskar_ctrl dut (.*);

  always #(HALF_PERIOD) clk = !clk;

  // the core model, its parameters from +model=FILE
  real vip = 0.6;
  real vin = 0.6;
  real vrefp = 0.9;
  real vrefn = 0.3;
  real vcm = 0.6;
  logic cmpb;

  eskar_core_model core (.*);

  // a slow triangle over most of the range, stepped in each reset cycle
  real v_input = 0.0;
  real v_step = 0.037;

  always @(posedge eoc) begin
    #1000;
    if (v_input + v_step > 0.55 || v_input + v_step < -0.55)
      v_step = -v_step;
    v_input += v_step;
    vip = 0.6 + v_input / 2.0;
    vin = 0.6 - v_input / 2.0;
  end

  // one mode's window of activity, from +window=continuous, idle or pd, into +vcd=FILE
  string window, vcd;
  int frames = 0;

  always @(posedge eoc)
    frames++;

  initial begin
    if (!$value$plusargs("window=%s", window) || !$value$plusargs("vcd=%s", vcd))
      $fatal(1, "eskar_ctrl_power_tb: +window=MODE and +vcd=FILE are needed");

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait (cal_done);
    repeat (24) @(negedge clk);

    if (window == "idle") begin
      cont = 1'b0;
      repeat (40) @(negedge clk);
    end else if (window == "pd") begin
      pd = 1'b1;
      repeat (8) @(negedge clk);
    end else if (window != "continuous") begin
      $fatal(1, "eskar_ctrl_power_tb: unknown window %s", window);
    end

    $dumpfile(vcd);
    $dumpvars(0, dut);
    frames = 0;
    repeat (WINDOW_CYCLES) @(negedge clk);
    $dumpflush;
    $display("window %s: %0d cycles, %0d frames, comp_en %b, boost_en %b", window, WINDOW_CYCLES, frames,
             comp_en, boost_en);
    $finish;
  end

  initial begin
    #10ms;
    $fatal(1, "timeout");
  end

endmodule
