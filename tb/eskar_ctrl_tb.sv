`timescale 1ps/1ps

module eskar_ctrl_tb;

  localparam real PERIOD = 8333.0;
  localparam real VREFP = 0.9;
  localparam real VREFN = 0.3;
  localparam real VCM = 0.6;
  localparam real LSB = 1.2 / 1024.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp = 1'b0;
  logic [1:0]  cal_repeats = 2'd0;
  logic        track, top_rst, eoc, cal_done, cal_error;
  logic [10:0] up, dn;
  logic [9:0]  code;

  eskar_ctrl dut (.*);

  always #(PERIOD / 2.0) clk = !clk;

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

  // capacitor array of each side, in units
  // positions 0 to 4 are L1 to L5 on mid, 5 to 10 are M0 to M5 on top
  real cap_p [11];
  real cap_n [11];
  real nominal [11] = '{1.0, 2.0, 4.0, 8.0, 16.0, 1.0, 1.0, 2.0, 4.0, 8.0, 16.0};
  real error_p [11] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.05, -0.08, -0.12, 0.25};
  real error_n [11] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.04, -0.05, -0.06, 0.15};
  real bridge = 1.0;
  real top_parasitic = 1.5;
  real mid_parasitic = 0.0;

  real v_offset = 2.5e-3;
  real noise = 0.0;
  real half_lsb_volts = 0.57e-3;
  int  seed = 7;
  real v_input = 0.0;

  // charge state of each side's top and mid nodes
  real q_top_p, q_mid_p, q_top_n, q_mid_n;
  real top_p, top_n;

  function automatic real plate(input logic up_bit, input logic dn_bit);
    return up_bit ? VREFP : dn_bit ? VREFN : VCM;
  endfunction

  // solve one side for its top voltage, or take its charge when the top switches are closed
  task automatic side(input logic mirror, input real v_in,
                      inout real q_top, inout real q_mid, output real v_top);
    real bottom [11];
    real cap [11];
    real sum_m, sum_l, b_top, b_mid, a11, a22, det;
    for (int k = 0; k < 11; k++) begin
      cap[k] = mirror ? cap_n[k] : cap_p[k];
      bottom[k] = mirror ? plate(dn[k], up[k]) : plate(up[k], dn[k]);
      if (track && k >= 5)
        bottom[k] = v_in;
    end
    sum_m = 0.0;
    sum_l = 0.0;
    b_top = 0.0;
    b_mid = 0.0;
    for (int k = 0; k < 5; k++) begin
      sum_l += cap[k];
      b_mid += cap[k] * bottom[k];
    end
    for (int k = 5; k < 11; k++) begin
      sum_m += cap[k];
      b_top += cap[k] * bottom[k];
    end
    if (track || top_rst) begin
      q_top = sum_m * VCM - b_top + top_parasitic * VCM;
      q_mid = sum_l * VCM - b_mid + mid_parasitic * VCM;
      v_top = VCM;
    end else begin
      a11 = sum_m + bridge + top_parasitic;
      a22 = sum_l + bridge + mid_parasitic;
      det = a11 * a22 - bridge * bridge;
      v_top = ((q_top + b_top) * a22 + bridge * (q_mid + b_mid)) / det;
    end
  endtask

  // comparator, evaluated after the falling edge
  always @(negedge clk) begin
    #1000;
    side(1'b0, VCM + v_input / 2.0, q_top_p, q_mid_p, top_p);
    side(1'b1, VCM - v_input / 2.0, q_top_n, q_mid_n, top_n);
    cmp <= (top_p - top_n + v_offset
            + noise * half_lsb_volts * $itor($dist_uniform(seed, -1000, 1000)) / 1000.0) > 0.0;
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

  // expected calibration codes from the weights, in half LSB
  real expected_os;
  real expected_mis [4];
  real expected_cal [4];
  real tolerance_cal [4];

  task automatic expect_calibration;
    real above, tolerance_above, residue_p, residue_n, lower_p, lower_n, c_top;
    c_top = 0.0;
    for (int k = 5; k < 11; k++)
      c_top += cap_p[k];
    c_top += top_parasitic + bridge * (31.0 + mid_parasitic) / (31.0 + bridge + mid_parasitic);
    half_lsb_volts = 2.0 * (VREFP - VCM) / 32.0 / c_top;
    expected_os = v_offset / half_lsb_volts;

    above = 0.0;
    tolerance_above = 0.0;
    for (int i = 0; i < 4; i++) begin
      lower_p = 0.0;
      lower_n = 0.0;
      for (int k = 5; k < 10 - i; k++) begin
        lower_p += cap_p[k];
        lower_n += cap_n[k];
      end
      residue_p = cap_p[10 - i] - lower_p;
      residue_n = cap_n[10 - i] - lower_n;
      expected_mis[i] = 32.0 * (residue_p + residue_n) / 2.0;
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

  // noise is uniform, in half LSB, and widens every calibration tolerance by its amplitude
  task automatic power_up(input logic [1:0] repeats, input real offset, input real dither, input bit convert);
    int repeat_count, ideal, expected_cycles;
    real measured, offset_lsb;

    cal_repeats = repeats;
    v_offset = offset;
    noise = dither;
    v_input = 0.0;
    expect_calibration();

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
      offset_lsb = v_offset / half_lsb_volts / 2.0;
      @(posedge eoc);
      foreach (inputs[n]) begin
        #1000;
        v_input = inputs[n];
        @(posedge eoc);
        #200;
        ideal = $floor(v_input / LSB - offset_lsb) + 512;
        ideal = ideal < 0 ? 0 : ideal > 1023 ? 1023 : ideal;
        $display("  input %6.3f V: code %4d ideal %4d raw %4d", v_input, code, ideal, dut.raw);
        check(int'(code) - ideal <= 1 && ideal - int'(code) <= 1,
              $sformatf("code %0d for %0.3f V, ideal %0d", code, v_input, ideal));
      end
    end
    watch = 1'b0;
  endtask

  initial begin
    for (int k = 0; k < 11; k++) begin
      cap_p[k] = nominal[k] + error_p[k];
      cap_n[k] = nominal[k] + error_n[k];
    end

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
