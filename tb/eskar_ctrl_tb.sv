`timescale 1ps/1ps

module eskar_ctrl_tb;

  localparam int HALF_PERIOD = 4167;
  localparam real VREFP = 0.9;
  localparam real VREFN = 0.3;
  localparam real VCM = 0.6;
  localparam real LSB = 1.2 / 1024.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp;
  logic [1:0]  cal_repeats = 2'd0;
  logic        track, top_rst, eoc, cal_done, cal_error;
  logic [10:0] up, dn;
  logic [9:0]  code;

  eskar_ctrl dut (.*);

  always #(HALF_PERIOD) clk = !clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 20)
        $display("FAIL %s", what);
    end
  endtask

  // the core model around the controller, its parameters from +model=FILE
  real vip = VCM;
  real vin = VCM;
  real vrefp = VREFP;
  real vrefn = VREFN;
  real vcm = VCM;
  logic cmpb;

  eskar_core_model core (.*);

  real v_input = 0.0;

  always @(v_input) begin
    vip = VCM + v_input / 2.0;
    vin = VCM - v_input / 2.0;
  end

  // protocol, every cycle
  int cycle = 0;
  int eoc_cycle = -1;
  int cal_done_cycle = -1;
  bit watch = 1'b0;

  always @(posedge clk) begin
    #100;
    cycle++;
    if (watch) begin
      check((^{track, top_rst, up, dn, code, eoc, cal_done, cal_error}) !== 1'bx,
            $sformatf("output unknown at cycle %0d", cycle));
      check((up & dn) == 11'd0, $sformatf("up and dn both high at cycle %0d", cycle));
      if (track)
        check(!top_rst && up[4:0] == 5'd0 && dn[4:0] == 5'd0,
              $sformatf("top_rst or an L plate active while tracking at cycle %0d", cycle));
      if (!cal_done)
        check(!track && !eoc, $sformatf("track or eoc before cal_done at cycle %0d", cycle));
      if (eoc) begin
        check(top_rst && up == 11'd0 && dn == 11'd0, "eoc outside the reset cycle");
        if (eoc_cycle >= 0)
          check(cycle - eoc_cycle == 12, $sformatf("eoc spacing %0d cycles", cycle - eoc_cycle));
        eoc_cycle = cycle;
      end
      if (cal_done && cal_done_cycle < 0)
        cal_done_cycle = cycle;
    end
  end

  // expected calibration codes from the model's own capacitances, in half LSB
  // a bit's step is its p plate to vref+ and its n plate to vref-, at the top plates
  real code_volts;
  real expected_os;
  real expected_mis [4];
  real expected_cal [4];
  real tolerance_cal [4];

  function automatic real bit_step(input int k);
    return (VREFP - VCM) * (core.plate_weight[k] - core.plate_weight[11 + k]);
  endfunction

  task automatic expect_calibration;
    real above, tolerance_above, lower;
    code_volts = 0.0;
    for (int k = 0; k < 5; k++)
      code_volts += bit_step(k) / 31.0;
    expected_os = -core.offset_v / code_volts;

    above = 0.0;
    tolerance_above = 0.0;
    for (int i = 0; i < 4; i++) begin
      lower = 0.0;
      for (int k = 5; k < 10 - i; k++)
        lower += bit_step(k);
      expected_mis[i] = (bit_step(10 - i) - lower) / code_volts;
      expected_cal[i] = (expected_mis[i] - above) / 2.0;
      tolerance_cal[i] = (0.5 + 1.0 / 32.0 + tolerance_above) / 2.0 + 1.0 / 32.0;
      above += expected_cal[i];
      tolerance_above += tolerance_cal[i];
    end
  endtask

  function automatic real sixteenths(input logic signed [11:0] value);
    return $itor(value) / 16.0;
  endfunction

  // one power-up: reset, calibration and eight conversions
  real inputs [8] = '{-0.55, -0.41, -0.24, -0.07, 0.05, 0.21, 0.38, 0.56};

  // noise is gaussian, its sigma in half LSB, and widens every calibration tolerance by four sigma
  task automatic power_up(input logic [1:0] repeats, input real offset, input real dither, input bit convert);
    int repeat_count, ideal, expected_cycles;
    real measured, offset_lsb, noise;

    cal_repeats = repeats;
    core.offset_v = offset;
    v_input = 0.0;
    expect_calibration();
    core.noise_v = dither * code_volts;
    noise = 4.0 * dither;

    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(top_rst === 1'b1 && track === 1'b0 && up === 11'd0 && dn === 11'd0 && code === 10'd0
          && eoc === 1'b0 && cal_done === 1'b0 && cal_error === 1'b0, "outputs in reset");
    repeat (3) @(negedge clk);
    check(top_rst === 1'b1 && track === 1'b0 && up === 11'd0 && dn === 11'd0, "outputs held in reset");

    rst_n = 1'b1;
    cycle = 0;
    eoc_cycle = -1;
    cal_done_cycle = -1;
    watch = 1'b1;
    repeat_count = 1 << repeats;
    expected_cycles = 16 + 88 * repeat_count;

    repeat (16) @(posedge clk);
    #200;
    check(top_rst && up == 11'd0 && dn == 11'd0, "plates at VCM through the wait");

    wait (cal_done);
    #200;
    check(cal_done_cycle == expected_cycles,
          $sformatf("cal_done after %0d cycles, expected %0d", cal_done_cycle, expected_cycles));

    // coefficients settle two cycles after cal_done
    repeat (3) @(posedge clk);
    #200;
    measured = sixteenths(dut.d_os);
    $display("repeats %0d: D_os %8.4f expected %8.4f, cal_error %0d", repeat_count, measured, expected_os, cal_error);
    if (expected_os > 20.5 || expected_os < -20.5) begin
      check(cal_error, "cal_error not set for a large offset");
    end else begin
      check(!cal_error, "cal_error set");
      check(measured - expected_os <= 0.5 + noise && expected_os - measured <= 0.5 + noise, "D_os");
      for (int i = 0; i < 4; i++) begin
        measured = sixteenths(dut.d_mis[i]);
        $display("  M%0d D_mis %8.4f expected %8.4f   D_cal %8.4f expected %8.4f (within %6.4f)",
                 5 - i, measured, expected_mis[i], sixteenths(dut.d_cal[i]), expected_cal[i], tolerance_cal[i]);
        check(measured - expected_mis[i] <= 0.5 + noise + 1.0 / 32.0
              && expected_mis[i] - measured <= 0.5 + noise + 1.0 / 32.0,
              $sformatf("D_mis(M%0d)", 5 - i));
        measured = sixteenths(dut.d_cal[i]);
        check(measured - expected_cal[i] <= tolerance_cal[i] + noise
              && expected_cal[i] - measured <= tolerance_cal[i] + noise,
              $sformatf("D_cal(M%0d)", 5 - i));
      end
    end

    // each input is stepped in during the reset cycle before its frame
    if (convert) begin
      offset_lsb = core.offset_v / code_volts / 2.0;
      @(posedge eoc);
      foreach (inputs[n]) begin
        #1000;
        v_input = inputs[n];
        @(posedge eoc);
        #200;
        ideal = $floor(v_input / LSB + offset_lsb) + 512;
        ideal = ideal < 0 ? 0 : ideal > 1023 ? 1023 : ideal;
        $display("  input %6.3f V: code %4d ideal %4d raw %4d", v_input, code, ideal, dut.raw);
        check(int'(code) - ideal <= 1 && ideal - int'(code) <= 1,
              $sformatf("code %0d for %0.3f V, ideal %0d", code, v_input, ideal));
      end
    end
    watch = 1'b0;
  endtask

  initial begin
    repeat (2) @(posedge clk);
    for (int repeats = 0; repeats < 4; repeats++)
      power_up(repeats[1:0], 2.5e-3, 0.0, 1'b1);
    power_up(2'd2, 2.5e-3, 0.3, 1'b1);
    power_up(2'd3, -1.9e-3, 0.3, 1'b1);
    power_up(2'd0, -1.9e-3, 0.0, 1'b1);
    power_up(2'd0, 14.0e-3, 0.0, 1'b0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish;
  end

  initial begin
    #100ms;
    $fatal(1, "timeout");
  end

endmodule
