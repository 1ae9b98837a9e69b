`timescale 1ps/1ps

module eskar_ctrl_tb;

  localparam int HALF_PERIOD = 4167;
  localparam int PERIOD = 2 * HALF_PERIOD;
  localparam real VREFP = 0.9;
  localparam real VREFN = 0.3;
  localparam real VCM = 0.6;
  localparam real LSB = 1.2 / 1024.0;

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

  // pd as the synchronizer sees it, in edges since it last changed
  int pd_high_edges = 0;
  int pd_low_edges = 0;

  // eoc spacing is checked while frames run back to back, codes while the input holds still
  bit spacing_check = 1'b0;
  bit code_check = 1'b0;
  real offset_lsb = 0.0;

  int frame_start = -1;
  bit pd_seen = 1'b0;
  int track_cycle = -1;
  int frames = 0;
  int comp_run = 0;
  int bias_run = -1;
  int last_pump = -1;
  int idle_run = 0;
  logic last_track = 1'b0;

  function automatic int ideal_code(input real volts);
    int ideal;
    ideal = $floor(volts / LSB + offset_lsb) + 512;
    return ideal < 0 ? 0 : ideal > 1023 ? 1023 : ideal;
  endfunction

  always @(posedge clk) begin
    if (!rst_n) begin
      pd_high_edges = 0;
      pd_low_edges = 100;
    end else if (pd === 1'b1) begin
      pd_high_edges++;
      pd_low_edges = 0;
    end else begin
      pd_low_edges++;
      pd_high_edges = 0;
    end
    #100;
    cycle++;
    if (watch) begin
      check((^{track, top_rst, up, dn, code, eoc, cal_done, cal_error, boost_en, comp_en}) !== 1'bx,
            $sformatf("output unknown at cycle %0d", cycle));
      check((up & dn) == 11'd0, $sformatf("up and dn both high at cycle %0d", cycle));
      if (track)
        check(!top_rst && up[4:0] == 5'd0 && dn[4:0] == 5'd0,
              $sformatf("top_rst or an L plate active while tracking at cycle %0d", cycle));
      if (!cal_done)
        check(!track && !eoc, $sformatf("track or eoc before cal_done at cycle %0d", cycle));
      if (eoc) begin
        check(top_rst && up == 11'd0 && dn == 11'd0, "eoc outside the reset cycle");
        if (eoc_cycle >= 0 && spacing_check)
          check(cycle - eoc_cycle == 12, $sformatf("eoc spacing %0d cycles at cycle %0d", cycle - eoc_cycle, cycle));
        eoc_cycle = cycle;
      end
      if (cal_done && cal_done_cycle < 0)
        cal_done_cycle = cycle;

      // the enables: the comparator runs through a frame's bit cycles, and the booster pumps while
      // it tracks
      if (track || !top_rst)
        check(comp_en, $sformatf("comp_en low in a frame at cycle %0d", cycle));
      if (track && pd_high_edges == 0)
        check(boost_en, $sformatf("boost_en low in tracking at cycle %0d", cycle));
      if (!cal_done && pd_low_edges >= 4)
        check(boost_en && comp_en, $sformatf("boost_en or comp_en low in calibration at cycle %0d", cycle));
      if (pd_high_edges >= 4)
        check(!track && top_rst && up == 11'd0 && dn == 11'd0 && !eoc && !boost_en && !comp_en,
              $sformatf("outputs not in power-down at cycle %0d", cycle));

      // single-mode idle, the booster pumped once in every IDLE_PUMP_CYCLES
      if (cal_done && !comp_en && !eoc && pd_low_edges >= 4) begin
        idle_run++;
        check(!track && top_rst && up == 11'd0 && dn == 11'd0 && !eoc,
              $sformatf("outputs not idle at cycle %0d", cycle));
        if (boost_en) begin
          if (last_pump >= 0)
            check(cycle - last_pump == dut.IDLE_PUMP_CYCLES,
                  $sformatf("idle pump after %0d cycles at cycle %0d", cycle - last_pump, cycle));
          last_pump = cycle;
        end
        check((last_pump >= 0 ? cycle - last_pump : idle_run) <= dut.IDLE_PUMP_CYCLES,
              $sformatf("booster not pumped in idle by cycle %0d", cycle));
      end else begin
        idle_run = 0;
        last_pump = -1;
      end

      // frames: track for one cycle, eoc 11 cycles after it, top plates released only in between
      if (track && !last_track) begin
        check(comp_run >= dut.BIAS_CYCLES,
              $sformatf("comp_en high for %0d cycles before track at cycle %0d", comp_run, cycle));
        bias_run = comp_run;
        track_cycle = cycle;
        frame_start = cycle;
        pd_seen = 1'b0;
      end
      if (track && last_track)
        check(1'b0, $sformatf("track high for two cycles at cycle %0d", cycle));
      if (pd_high_edges > 0)
        pd_seen = 1'b1;
      if (cal_done && !top_rst && !track)
        check(frame_start >= 0 && cycle - frame_start <= 10,
              $sformatf("top plates released outside a frame at cycle %0d", cycle));
      if (eoc && cal_done) begin
        check(frame_start >= 0 && cycle - frame_start == 11,
              $sformatf("eoc without its frame at cycle %0d", cycle));
        frame_start = -1;
        frames++;
        if (code_check)
          check(int'(code) - ideal_code(v_input) <= 1 && ideal_code(v_input) - int'(code) <= 1,
                $sformatf("code %0d for %0.3f V, ideal %0d, at cycle %0d", code, v_input,
                          ideal_code(v_input), cycle));
      end
      if (frame_start >= 0 && cycle - frame_start > 11) begin
        check(pd_seen, $sformatf("frame from cycle %0d ended without eoc", frame_start));
        frame_start = -1;
      end
      last_track = track;
      comp_run = comp_en ? comp_run + 1 : 0;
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

  // cycles from the release of rst_n to cal_done
  function automatic int calibration_cycles(input logic [1:0] repeats);
    return 16 + 88 * (1 << repeats) + 2;
  endfunction

  // sampled after the monitor, so that cycle counts the edge just passed
  task automatic next_cycle(input int count = 1);
    repeat (count) @(posedge clk);
    #200;
  endtask

  task automatic wait_for_cal_done(input int limit);
    while (!cal_done && cycle < limit)
      next_cycle();
    check(cal_done === 1'b1, $sformatf("no cal_done by cycle %0d", limit));
  endtask

  task automatic wait_for_frames(input int count, input int limit);
    int target;
    target = frames + count;
    while (frames < target && cycle < limit)
      next_cycle();
    check(frames >= target, $sformatf("%0d frames missing by cycle %0d", target - frames, limit));
  endtask

  task automatic reset_dut(input logic [1:0] repeats, input real offset, input real dither,
                           input logic pd_level, input logic cont_level);
    cal_repeats = repeats;
    core.offset_v = offset;
    v_input = 0.0;
    expect_calibration();
    core.noise_v = dither * code_volts;
    offset_lsb = core.offset_v / code_volts / 2.0;
    pd = pd_level;
    cont = cont_level;
    start = 1'b0;
    spacing_check = 1'b0;
    code_check = 1'b0;

    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(top_rst === 1'b1 && track === 1'b0 && up === 11'd0 && dn === 11'd0 && code === 10'd0
          && eoc === 1'b0 && cal_done === 1'b0 && cal_error === 1'b0, "outputs in reset");
    check(boost_en === 1'b1 && comp_en === 1'b1, "boost_en or comp_en low in reset");
    repeat (3) @(negedge clk);
    check(top_rst === 1'b1 && track === 1'b0 && up === 11'd0 && dn === 11'd0, "outputs held in reset");

    rst_n = 1'b1;
    cycle = 0;
    eoc_cycle = -1;
    cal_done_cycle = -1;
    frame_start = -1;
    track_cycle = -1;
    frames = 0;
    last_track = 1'b0;
    comp_run = 0;
    watch = 1'b1;
  endtask

  // noise is gaussian, its sigma in half LSB, and widens every calibration tolerance by four sigma
  task automatic check_coefficients(input real dither, input bit verbose);
    real measured, noise;
    noise = 4.0 * dither;
    measured = sixteenths(dut.d_os);
    if (verbose)
      $display("repeats %0d: D_os %8.4f expected %8.4f, cal_error %0d", 1 << cal_repeats, measured, expected_os, cal_error);
    if (expected_os > 20.5 || expected_os < -20.5) begin
      check(cal_error, "cal_error not set for a large offset");
    end else begin
      check(!cal_error, "cal_error set");
      check(measured - expected_os <= 0.5 + noise && expected_os - measured <= 0.5 + noise, "D_os");
      for (int i = 0; i < 4; i++) begin
        measured = sixteenths(dut.d_mis[i]);
        if (verbose)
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
  endtask

  // one power-up: reset, calibration and eight conversions
  real inputs [8] = '{-0.55, -0.41, -0.24, -0.07, 0.05, 0.21, 0.38, 0.56};

  task automatic power_up(input logic [1:0] repeats, input real offset, input real dither, input bit convert);
    int ideal, expected_cycles;

    reset_dut(repeats, offset, dither, 1'b0, 1'b1);
    spacing_check = 1'b1;
    expected_cycles = calibration_cycles(repeats);

    repeat (16) @(posedge clk);
    #200;
    check(top_rst && up == 11'd0 && dn == 11'd0, "plates at VCM through the wait");

    // every coefficient is stored by the time cal_done rises
    wait (cal_done);
    #200;
    check(cal_done_cycle == expected_cycles,
          $sformatf("cal_done after %0d cycles, expected %0d", cal_done_cycle, expected_cycles));
    check_coefficients(dither, 1'b1);

    // each input is stepped in during the reset cycle before its frame
    if (convert) begin
      @(posedge eoc);
      foreach (inputs[n]) begin
        #1000;
        v_input = inputs[n];
        @(posedge eoc);
        #200;
        ideal = ideal_code(v_input);
        $display("  input %6.3f V: code %4d ideal %4d", v_input, code, ideal);
        check(int'(code) - ideal <= 1 && ideal - int'(code) <= 1,
              $sformatf("code %0d for %0.3f V, ideal %0d", code, v_input, ideal));
      end
    end
    watch = 1'b0;
  endtask

  // calibration waits for pd to fall after a reset
  task automatic reset_with_pd;
    int release_cycle;

    reset_dut(2'd0, 2.5e-3, 0.0, 1'b1, 1'b1);
    v_input = 0.21;
    code_check = 1'b1;
    next_cycle(2);
    check(boost_en && comp_en, "analog enables off before pd is synchronized");
    next_cycle();
    check(!track && top_rst && up == 11'd0 && dn == 11'd0 && !boost_en && !comp_en,
          "not in power-down three cycles after reset with pd high");
    next_cycle(60);
    check(!cal_done && frames == 0, "calibration ran with pd high");

    @(negedge clk);
    pd = 1'b0;
    release_cycle = cycle;
    wait_for_cal_done(release_cycle + calibration_cycles(2'd0) + 20);
    check(cal_done_cycle == release_cycle + 3 + calibration_cycles(2'd0),
          $sformatf("cal_done %0d cycles after pd fell, expected %0d", cal_done_cycle - release_cycle,
                    3 + calibration_cycles(2'd0)));
    check_coefficients(0.0, 1'b0);
    wait_for_frames(4, cycle + 60);
    watch = 1'b0;
  endtask

  // pd raised after `at` cycles of calibration, for `width` cycles
  task automatic pd_in_calibration(input logic [1:0] repeats, input int at, input int width);
    int release_cycle, wake_track;

    reset_dut(repeats, 2.5e-3, 0.0, 1'b0, 1'b1);
    v_input = -0.24;
    code_check = 1'b1;
    next_cycle(at);
    @(negedge clk);
    pd = 1'b1;
    repeat (width) @(negedge clk);
    pd = 1'b0;
    release_cycle = cycle;

    wait_for_cal_done(release_cycle + 3 + calibration_cycles(repeats) + 20);
    if (cal_done_cycle <= release_cycle + 3) begin
      // stored before pd took hold, so only the wake count runs
      wait_for_frames(1, cycle + 40);
      wake_track = release_cycle + 3 + dut.WAKE_CYCLES;
      check(track_cycle >= wake_track && track_cycle <= wake_track + 2,
            $sformatf("pd at cycle %0d: first track %0d cycles after pd fell", at, track_cycle - release_cycle));
    end else begin
      check(cal_done_cycle == release_cycle + 3 + calibration_cycles(repeats),
            $sformatf("pd at cycle %0d for %0d: cal_done %0d cycles after pd fell", at, width,
                      cal_done_cycle - release_cycle));
    end
    check_coefficients(0.0, 1'b0);
    wait_for_frames(3, cycle + 60);
    watch = 1'b0;
  endtask

  // pd raised `offset` cycles after an eoc, for `width` cycles (at least three)
  task automatic pd_in_frame(input int offset, input int width);
    int release_cycle, wake_track;
    bit wake_ok;

    @(posedge eoc);
    #200;
    next_cycle(offset);
    @(negedge clk);
    pd = 1'b1;
    next_cycle(2);
    check(comp_en, "power-down less than three cycles after pd rose");
    next_cycle();
    check(!track && top_rst && up == 11'd0 && dn == 11'd0 && !eoc && !boost_en && !comp_en,
          $sformatf("pd %0d cycles after eoc: no power-down three cycles later", offset));
    repeat (width - 3) @(negedge clk);
    pd = 1'b0;
    release_cycle = cycle;

    // the wake count, with the top plates reset
    wake_track = release_cycle + 3 + dut.WAKE_CYCLES;
    next_cycle(3);
    wake_ok = 1'b1;
    while (cycle < wake_track) begin
      wake_ok &= boost_en && comp_en && top_rst && !track && up == 11'd0 && dn == 11'd0;
      next_cycle();
    end
    check(wake_ok, $sformatf("pd %0d cycles after eoc: wake count not as expected", offset));
    check(track && track_cycle == wake_track,
          $sformatf("pd %0d cycles after eoc: no track %0d cycles after pd fell", offset, wake_track - release_cycle));
    wait_for_frames(2, cycle + 40);
  endtask

  // one single frame from a start pulse at a falling clock edge
  task automatic single_frame(input real volts, input bit retrigger);
    int raise_cycle, frames_before;

    v_input = volts;
    frames_before = frames;
    @(negedge clk);
    start = 1'b1;
    raise_cycle = cycle;
    while (!track && cycle < raise_cycle + 20)
      next_cycle();
    check(track_cycle == raise_cycle + 3 + dut.BIAS_CYCLES,
          $sformatf("track %0d cycles after start", track_cycle - raise_cycle));
    check(bias_run == dut.BIAS_CYCLES, $sformatf("comp_en high for %0d cycles before track", bias_run));

    // a second rising edge during the frame is ignored
    if (retrigger) begin
      @(negedge clk) start = 1'b0;
      next_cycle(2);
      @(negedge clk) start = 1'b1;
    end
    next_cycle(4);
    @(negedge clk) start = 1'b0;
    next_cycle(40);
    check(frames == frames_before + 1, $sformatf("%0d frames for one start", frames - frames_before));
    check(!comp_en && !track && top_rst, "not idle after a single frame");
  endtask

  task automatic single_mode;
    int first;

    // start during calibration is ignored
    reset_dut(2'd1, -1.9e-3, 0.0, 1'b0, 1'b0);
    code_check = 1'b1;
    while (!cal_done && cycle < calibration_cycles(2'd1) + 5) begin
      start = (cycle % 23) < 3;
      next_cycle();
    end
    start = 1'b0;
    check(cal_done_cycle == calibration_cycles(2'd1), "cal_done late in single mode");
    check_coefficients(0.0, 1'b0);
    next_cycle(60);
    check(frames == 0 && track_cycle < 0, "frame without start after calibration");

    foreach (inputs[n])
      single_frame(inputs[n], n % 2);

    // start held high, and a second rise during the bias wake-up
    v_input = 0.11;
    first = frames;
    @(negedge clk) start = 1'b1;
    next_cycle(1);
    @(negedge clk) start = 1'b0;
    @(negedge clk) start = 1'b1;
    next_cycle(80);
    check(frames == first + 1, $sformatf("%0d frames for a start held high", frames - first));
    @(negedge clk) start = 1'b0;
    next_cycle(10);

    // start during the wake count after pd is ignored
    @(negedge clk) pd = 1'b1;
    next_cycle(6);
    @(negedge clk) pd = 1'b0;
    next_cycle(6);
    @(negedge clk) start = 1'b1;
    next_cycle(2);
    @(negedge clk) start = 1'b0;
    first = frames;
    next_cycle(40);
    check(frames == first, "start during the wake count was taken");
    single_frame(-0.33, 1'b0);

    // a second start in a single frame, synchronized by its reset cycle, is ignored
    for (int offset = 0; offset < 10; offset++) begin
      v_input = -0.02;
      first = frames;
      @(negedge clk) start = 1'b1;
      @(posedge track);
      #200;
      @(negedge clk) start = 1'b0;
      next_cycle(offset);
      @(negedge clk) start = 1'b1;
      next_cycle(2);
      @(negedge clk) start = 1'b0;
      next_cycle(40);
      check(frames == first + 1, $sformatf("start again %0d cycles into a frame: %0d frames", offset, frames - first));
    end

    // pd in single frames, at every step; the frame is lost if pd takes hold before its eoc
    for (int offset = 0; offset < 12; offset++) begin
      v_input = 0.29;
      first = frames;
      @(negedge clk) start = 1'b1;
      @(posedge track);
      #200;
      next_cycle(offset);
      @(negedge clk) pd = 1'b1;
      next_cycle(4);
      @(negedge clk) pd = 1'b0;
      start = 1'b0;
      next_cycle(40);
      check(frames == first + (offset + 3 > 11) && track_cycle < cycle - 40,
            $sformatf("pd %0d cycles into a single frame: %0d frames", offset, frames - first));
    end
  endtask

  // cont between frames, 0 to 1 and 1 to 0
  task automatic cont_changes;
    int raise_cycle, fall_cycle, single_track;

    v_input = 0.45;
    @(negedge clk) cont = 1'b1;
    raise_cycle = cycle;
    while (!track && cycle < raise_cycle + 20)
      next_cycle();
    check(track_cycle == raise_cycle + 3 + dut.BIAS_CYCLES,
          $sformatf("cont rose: track %0d cycles later", track_cycle - raise_cycle));
    check(bias_run == dut.BIAS_CYCLES, $sformatf("cont rose: comp_en high for %0d cycles before track", bias_run));
    eoc_cycle = -1;
    spacing_check = 1'b1;
    wait_for_frames(5, cycle + 80);

    for (int offset = 0; offset < 12; offset += 5) begin
      @(posedge eoc);
      #200;
      next_cycle(offset);
      @(negedge clk) cont = 1'b0;
      fall_cycle = cycle;
      next_cycle(60);
      // cont is read in the last bit cycle, so a frame can still begin three cycles after it fell
      check(track_cycle <= fall_cycle + 3 && frame_start < 0,
            $sformatf("cont fell %0d cycles after eoc: track %0d cycles later", offset, track_cycle - fall_cycle));
      spacing_check = 1'b0;

      // back to frames, once from a single frame and otherwise from idle
      if (offset == 5) begin
        @(negedge clk) start = 1'b1;
        @(posedge track);
        #200;
        single_track = track_cycle;
        next_cycle(5);
        @(negedge clk) cont = 1'b1;
        start = 1'b0;
        next_cycle(10);
        check(track_cycle == single_track + 12, "cont rose in a single frame: next frame not back to back");
      end else begin
        @(negedge clk) cont = 1'b1;
        next_cycle(20);
      end
      eoc_cycle = -1;
      spacing_check = 1'b1;
      wait_for_frames(3, cycle + 60);
    end
  endtask

  // start and pd against the clock's phase: a latency within one cycle, never a partial frame
  int phases [] = '{0, 1, 10, 100, 521, 1042, 2083, 3125, 4166, 4167, 4168, 5208, 6250, 7291, 8233, 8323, 8332, 8333};

  task automatic phase_sweep;
    real shortest, longest, latency;
    realtime raised;

    spacing_check = 1'b0;
    cont = 1'b0;
    next_cycle(40);
    shortest = 1.0e9;
    longest = 0.0;
    foreach (phases[n]) begin
      v_input = -0.15 + 0.02 * n;
      @(posedge clk);
      #(phases[n]) start = 1'b1;
      raised = $realtime;
      @(posedge track);
      latency = ($realtime - raised) / PERIOD;
      shortest = latency < shortest ? latency : shortest;
      longest = latency > longest ? latency : longest;
      #(PERIOD) start = 1'b0;
      next_cycle(40);
    end
    $display("start to track: %0.3f to %0.3f cycles", shortest, longest);
    check(shortest >= 2.0 + dut.BIAS_CYCLES && longest <= 3.0 + dut.BIAS_CYCLES && longest - shortest <= 1.0,
          $sformatf("start latency from %0.3f to %0.3f cycles", shortest, longest));

    cont = 1'b1;
    next_cycle(40);
    shortest = 1.0e9;
    longest = 0.0;
    foreach (phases[n]) begin
      next_cycle(n % 12);
      @(posedge clk);
      #(phases[n]) pd = 1'b1;
      raised = $realtime;
      @(negedge comp_en);
      latency = ($realtime - raised) / PERIOD;
      shortest = latency < shortest ? latency : shortest;
      longest = latency > longest ? latency : longest;
      next_cycle(4);
      @(posedge clk);
      #(phases[n]) pd = 1'b0;
      raised = $realtime;
      @(posedge track);
      latency = ($realtime - raised) / PERIOD - dut.WAKE_CYCLES;
      shortest = latency < shortest ? latency : shortest;
      longest = latency > longest ? latency : longest;
      next_cycle(30);
    end
    $display("pd to power-down and pd's release to track less the wake count: %0.3f to %0.3f cycles", shortest, longest);
    check(shortest >= 2.0 && longest <= 3.0, $sformatf("pd latency from %0.3f to %0.3f cycles", shortest, longest));
  endtask

  initial begin
    repeat (2) @(posedge clk);
    for (int repeats = 0; repeats < 4; repeats++)
      power_up(repeats[1:0], 2.5e-3, 0.0, 1'b1);
    power_up(2'd2, 2.5e-3, 0.3, 1'b1);
    power_up(2'd3, -1.9e-3, 0.3, 1'b1);
    power_up(2'd0, -1.9e-3, 0.0, 1'b1);
    power_up(2'd0, 14.0e-3, 0.0, 1'b0);

    reset_with_pd();

    // every cycle of a one-repeat calibration, and a stride through four repeats
    for (int at = 0; at <= calibration_cycles(2'd0); at++)
      pd_in_calibration(2'd0, at, 1 + at % 5);
    for (int at = 2; at <= calibration_cycles(2'd2); at += 11)
      pd_in_calibration(2'd2, at, 1 + at % 5);

    // every cycle of a frame, in conversion
    reset_dut(2'd0, 2.5e-3, 0.0, 1'b0, 1'b1);
    v_input = 0.37;
    code_check = 1'b1;
    for (int offset = 0; offset < 12; offset++)
      pd_in_frame(offset, 3 + offset % 4);

    single_mode();
    cont_changes();
    phase_sweep();
    watch = 1'b0;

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
