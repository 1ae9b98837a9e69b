`timescale 1ps/1ps

module eskar_ctrl_reset_tb;

  localparam int HALF_PERIOD = 4167;

  // every input starts unknown
  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic [1:0]  cal_repeats = 2'bxx;
  logic        pd = 1'bx;
  logic        cont = 1'bx;
  logic        start = 1'bx;
  logic        known = 1'b0;
  logic        cmp;
  logic        track, top_rst, eoc, cal_done, cal_error;
  logic        boost_en, comp_en;
  logic [10:0] up, dn;
  logic [9:0]  code;

  eskar_ctrl dut (.*);

  // the core model answers once the inputs are known
  real vip = 0.6;
  real vin = 0.6;
  real vrefp = 0.9;
  real vrefn = 0.3;
  real vcm = 0.6;
  logic model_cmp, cmpb;

  eskar_core_model core (.cmp(model_cmp), .*);

  assign cmp = known ? model_cmp : 1'bx;

  // each output bit that is ever x or z after reset counts once, sampled every nanosecond
  logic [38:0] outputs;
  logic [38:0] seen_unknown = '0;
  bit watch = 1'b0;

  assign outputs = {up, dn, code, track, top_rst, eoc, cal_done, cal_error, boost_en, comp_en};

  always #1000
    if (watch)
      foreach (outputs[k])
        if ($isunknown(outputs[k]))
          seen_unknown[k] = 1'b1;

  initial begin
    // unknown inputs, then reset asserted with the clock still unknown
    #20000;
    rst_n = 1'b0;
    #1000;
    watch = 1'b1;
    #20000;

    // clock and inputs known while reset is held, then released between edges
    clk = 1'b0;
    cal_repeats = 2'd0;
    pd = 1'b0;
    cont = 1'b1;
    start = 1'b0;
    known = 1'b1;
    repeat (4) #(HALF_PERIOD) clk = !clk;
    fork
      forever #(HALF_PERIOD) clk = !clk;
    join_none
    #(HALF_PERIOD / 2) rst_n = 1'b1;

    // calibration with one repeat and the first three frames
    repeat (16 + 88 + 2 + 3 * 12 + 2) @(posedge clk);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule
