`timescale 1ps/1ps

module eskar_model_run;

  // a whole number of picoseconds each half, so the frames and the input keep one time base
  localparam int HALF_PERIOD = 4167;
  localparam int PERIOD = 2 * HALF_PERIOD;
  localparam real PI = 3.141592653589793;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  cal_repeats;
  logic        cmp, cmpb, track, top_rst, eoc, cal_done, cal_error;
  logic        boost_en, comp_en;
  // continuous conversion, never powered down
  logic        pd = 1'b0;
  logic        cont = 1'b1;
  logic        start = 1'b0;
  logic [10:0] up, dn;
  logic [9:0]  code;
  real         vip, vin;
  real         vrefp = 0.9;
  real         vrefn = 0.3;
  real         vcm = 0.6;

  eskar_ctrl controller (.*);
  eskar_core_model core (.*);

  always #(HALF_PERIOD) clk = !clk;

  // stimulus
  typedef enum int {SINE, RAMP, DC} input_t;
  input_t mode;
  string path;
  real   cycles;
  real   amplitude;
  int    samples;
  int    repeats;
  real   dc [1024];
  int    frame = 0;
  realtime first_sample = -1.0;

  function automatic real differential(input realtime now);
    real phase;
    if (first_sample < 0.0)
      return mode == DC ? dc[0] : 0.0;
    phase = (now - first_sample) / (12.0 * PERIOD * samples);
    if (mode == SINE)
      return amplitude * $sin(2.0 * PI * cycles * phase + 0.1);
    if (mode == RAMP)
      return amplitude * (2.0 * phase - 1.0);
    return dc[frame < samples ? frame : samples - 1];
  endfunction

  // inputs move four times a cycle, from each rising edge
  always @(posedge clk)
    for (int k = 0; k < 4; k++) begin
      vip = vcm + differential($realtime) / 2.0;
      vin = vcm - differential($realtime) / 2.0;
      #(PERIOD / 4);
    end

  task automatic read_dc(input string file_name);
    int file;
    real value;
    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "eskar_model_run: cannot open %s", file_name);
    samples = 0;
    while (!$feof(file)) begin
      if ($fscanf(file, "%f\n", value) != 1)
        $fatal(1, "eskar_model_run: unreadable line in %s", file_name);
      if (samples == 1024)
        $fatal(1, "eskar_model_run: more than 1024 inputs in %s", file_name);
      dc[samples] = value;
      samples++;
    end
    $fclose(file);
    if (samples == 0)
      $fatal(1, "eskar_model_run: no inputs in %s", file_name);
  endtask

  initial begin
    int output_file;
    string dc_file;

    if (!$value$plusargs("repeats=%d", repeats) || !(repeats == 1 || repeats == 2 || repeats == 4 || repeats == 8))
      $fatal(1, "eskar_model_run: +repeats=1, 2, 4 or 8 is required");
    cal_repeats = repeats == 1 ? 2'd0 : repeats == 2 ? 2'd1 : repeats == 4 ? 2'd2 : 2'd3;
    if (!$value$plusargs("codes=%s", path))
      $fatal(1, "eskar_model_run: no +codes=FILE");
    if ($value$plusargs("sine=%f", cycles))
      mode = SINE;
    else if ($test$plusargs("ramp"))
      mode = RAMP;
    else if ($value$plusargs("dc=%s", dc_file))
      mode = DC;
    else
      $fatal(1, "eskar_model_run: no input, give +sine=CYCLES, +ramp or +dc=FILE");
    if (mode == DC)
      read_dc(dc_file);
    else if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("amplitude=%f", amplitude))
      $fatal(1, "eskar_model_run: +samples and +amplitude are required for a sine or a ramp");

    output_file = $fopen(path, "w");
    if (output_file == 0)
      $fatal(1, "eskar_model_run: cannot write %s", path);

    // reset released between edges
    repeat (4) @(posedge clk);
    #(HALF_PERIOD) rst_n = 1'b1;

    @(posedge cal_done);
    first_sample = $realtime + PERIOD;

    // a quiet record shows the static transfer that the calibration left
    if ($test$plusargs("quiet")) begin
      core.noise_v = 0.0;
      core.temperature_k = 0.0;
    end
    repeat (3) @(posedge clk);
    $display("calibration: d_os %0.4f d_mis %0.4f %0.4f %0.4f %0.4f d_cal %0.4f %0.4f %0.4f %0.4f cal_error %0d",
             $itor(controller.d_os) / 16.0,
             $itor(controller.d_mis[0]) / 16.0, $itor(controller.d_mis[1]) / 16.0,
             $itor(controller.d_mis[2]) / 16.0, $itor(controller.d_mis[3]) / 16.0,
             $itor(controller.d_cal[0]) / 16.0, $itor(controller.d_cal[1]) / 16.0,
             $itor(controller.d_cal[2]) / 16.0, $itor(controller.d_cal[3]) / 16.0, cal_error);

    // each code comes with eoc in the reset cycle, when the next dc input steps in
    while (frame < samples) begin
      @(posedge eoc);
      $fdisplay(output_file, "%0d", code);
      frame++;
    end
    $fclose(output_file);
    $display("%0d codes written to %s", samples, path);
    $finish;
  end

  // a bound by cycles, well past the calibration and the last frame
  initial begin
    repeat (16 + 88 * 8 + 12 * 1100000) @(posedge clk);
    $fatal(1, "eskar_model_run: no end after the longest record");
  end

endmodule
