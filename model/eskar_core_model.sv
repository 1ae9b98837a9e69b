`timescale 1ps/1ps

module eskar_core_model (
  input  real         vip,
  input  real         vin,
  input  real         vrefp,
  input  real         vrefn,
  input  real         vcm,
  input  logic        clk,
  input  logic        track,
  input  logic        top_rst,
  input  logic [10:0] up,
  input  logic [10:0] dn,
  output logic        cmp,
  output logic        cmpb
);

  localparam real BOLTZMANN = 1.380649e-23;

  // the comparator decides this long after the falling clock edge
  localparam int STROBE_PS = 1000;

  // floating nodes 0 to 3 are top_p, mid_p, top_n and mid_n
  // driven net 11 side + k is bit position k of that side: l1 to l5, then m0 to m5
  localparam int FLOATING = 4;
  localparam int DRIVEN = 22;
  string floating_name [FLOATING] = '{"top_p", "mid_p", "top_n", "mid_n"};
  string driven_name [DRIVEN];

  // capacitance from each floating node to each driven net, to the other floating nodes,
  // and to everything held (ground, the comparator's inputs, the switches)
  real c_driven [FLOATING][DRIVEN];
  real c_floating [FLOATING][FLOATING];
  real c_ground [FLOATING];

  real offset_v;
  real noise_v;
  real temperature_k;
  real settle_fraction;
  real delay_0, delay_1, delay_2;
  integer seed;

  // node charges, frozen when the top-plate switches open
  real charge [FLOATING];
  logic closed = 1'b1;
  logic tracking = 1'b0;
  real last_difference = 0.0;

  // the last two input updates, for the input at an earlier instant
  real vip_now, vin_now, vip_before, vin_before;
  realtime input_time = 0.0;
  realtime before_time = -1.0;

  // parameters
  function automatic bit assign_capacitance(input string name, input real value);
    bit known;
    known = 1'b0;
    for (int i = 0; i < FLOATING; i++) begin
      if (name == $sformatf("c.%s.ground", floating_name[i])) begin
        c_ground[i] += value;
        known = 1'b1;
      end
      for (int d = 0; d < DRIVEN; d++)
        if (name == $sformatf("c.%s.%s", floating_name[i], driven_name[d])) begin
          c_driven[i][d] += value;
          known = 1'b1;
        end
      for (int j = i + 1; j < FLOATING; j++)
        if (name == $sformatf("c.%s.%s", floating_name[i], floating_name[j])
            || name == $sformatf("c.%s.%s", floating_name[j], floating_name[i])) begin
          c_floating[i][j] += value;
          c_floating[j][i] += value;
          known = 1'b1;
        end
    end
    return known;
  endfunction

  task automatic read_parameters();
    string path, name;
    real value;
    int file, found;
    bit [6:0] scalars;

    if (!$value$plusargs("model=%s", path))
      $fatal(1, "eskar_core_model: no +model=FILE");
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "eskar_core_model: no +seed=N");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "eskar_core_model: cannot open %s", path);

    scalars = 7'd0;
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %f\n", name, value);
      if (found != 2)
        $fatal(1, "eskar_core_model: unreadable line in %s", path);
      if (name == "offset_v") begin
        offset_v = value;
        scalars[0] = 1'b1;
      end else if (name == "noise_v") begin
        noise_v = value;
        scalars[1] = 1'b1;
      end else if (name == "temperature_k") begin
        temperature_k = value;
        scalars[2] = 1'b1;
      end else if (name == "settle_fraction") begin
        settle_fraction = value;
        scalars[3] = 1'b1;
      end else if (name == "delay_0") begin
        delay_0 = value;
        scalars[4] = 1'b1;
      end else if (name == "delay_1") begin
        delay_1 = value;
        scalars[5] = 1'b1;
      end else if (name == "delay_2") begin
        delay_2 = value;
        scalars[6] = 1'b1;
      end else if (!assign_capacitance(name, value)) begin
        $fatal(1, "eskar_core_model: unknown parameter %s in %s", name, path);
      end
    end
    $fclose(file);
    if (scalars != 7'h7f)
      $fatal(1, "eskar_core_model: %s lacks a scalar parameter (found %b)", path, scalars);
    for (int i = 0; i < FLOATING; i++)
      if (!(node_capacitance(i) > 0.0))
        $fatal(1, "eskar_core_model: %s has no capacitance on %s", path, floating_name[i]);
  endtask

  function automatic real node_capacitance(input int i);
    real total;
    total = c_ground[i];
    for (int d = 0; d < DRIVEN; d++)
      total += c_driven[i][d];
    for (int j = 0; j < FLOATING; j++)
      if (j != i)
        total += c_floating[i][j];
    return total;
  endfunction

  // bottom plates
  function automatic real level(input logic high, input logic low);
    return high ? vrefp : low ? vrefn : vcm;
  endfunction

  // the msb plates carry the input while tracking, and the n side mirrors the p side
  function automatic real driven_voltage(input int d, input bit sampling, input real vip_held, input real vin_held);
    int side, k;
    side = d / 11;
    k = d % 11;
    if (sampling && k >= 5)
      return side ? vin_held : vip_held;
    return side ? level(dn[k], up[k]) : level(up[k], dn[k]);
  endfunction

  // input at the sampling instant less the tracking delay at this level
  // the input is read as a waveform updated every few nanoseconds; an input that has not moved
  // for longer, or whose updates are further apart, is taken as steps with no slope
  localparam realtime LONGEST_UPDATE = 10000.0;

  function automatic real delayed(input real now, input real earlier);
    real slope, difference, tau;
    if (before_time < 0.0 || input_time - before_time > LONGEST_UPDATE || $realtime - input_time > LONGEST_UPDATE)
      slope = 0.0;
    else
      slope = (now - earlier) / ((input_time - before_time) * 1e-12);
    difference = vip_now - vin_now;
    tau = delay_0 + delay_1 * difference + delay_2 * difference * difference;
    return now + slope * (($realtime - input_time) * 1e-12 - tau);
  endfunction

  // charge balance C v = q + C_driven v_driven, with C fixed once the parameters are read
  real total [FLOATING];
  real inverse [FLOATING][FLOATING];
  real plate [DRIVEN];
  real charge_weight [FLOATING];
  real plate_weight [DRIVEN];

  task automatic invert();
    real work [FLOATING][2 * FLOATING];
    real factor;
    for (int i = 0; i < FLOATING; i++) begin
      total[i] = node_capacitance(i);
      for (int j = 0; j < FLOATING; j++) begin
        work[i][j] = i == j ? total[i] : -c_floating[i][j];
        work[i][FLOATING + j] = i == j ? 1.0 : 0.0;
      end
    end
    for (int pivot = 0; pivot < FLOATING; pivot++) begin
      factor = work[pivot][pivot];
      for (int j = 0; j < 2 * FLOATING; j++)
        work[pivot][j] /= factor;
      for (int i = 0; i < FLOATING; i++)
        if (i != pivot) begin
          factor = work[i][pivot];
          for (int j = 0; j < 2 * FLOATING; j++)
            work[i][j] -= factor * work[pivot][j];
        end
    end
    for (int i = 0; i < FLOATING; i++)
      for (int j = 0; j < FLOATING; j++)
        inverse[i][j] = work[i][FLOATING + j];

    for (int j = 0; j < FLOATING; j++)
      charge_weight[j] = inverse[0][j] - inverse[2][j];
    for (int d = 0; d < DRIVEN; d++) begin
      plate_weight[d] = 0.0;
      for (int j = 0; j < FLOATING; j++)
        plate_weight[d] += charge_weight[j] * c_driven[j][d];
    end
  endtask

  task automatic set_plates(input bit sampling, input real vip_held, input real vin_held);
    for (int d = 0; d < DRIVEN; d++)
      plate[d] = driven_voltage(d, sampling, vip_held, vin_held);
  endtask

  // differential top-plate voltage as the sum of each charge and each plate through its weight
  function automatic real top_difference();
    real difference;
    difference = 0.0;
    for (int j = 0; j < FLOATING; j++)
      difference += charge_weight[j] * charge[j];
    for (int k = 0; k < 11; k++)
      difference += plate_weight[k] * level(up[k], dn[k]) + plate_weight[11 + k] * level(dn[k], up[k]);
    return difference;
  endfunction

  function automatic real normal();
    return $itor($dist_normal(seed, 0, 1000000)) * 1e-6;
  endfunction

  // switches open: every node keeps its charge at vcm, with kT/C of its whole capacitance
  task automatic freeze(input bit sampling);
    set_plates(sampling, delayed(vip_now, vip_before), delayed(vin_now, vin_before));
    for (int i = 0; i < FLOATING; i++) begin
      charge[i] = total[i] * vcm;
      for (int d = 0; d < DRIVEN; d++)
        charge[i] -= c_driven[i][d] * plate[d];
      for (int j = 0; j < FLOATING; j++)
        if (j != i)
          charge[i] -= c_floating[i][j] * vcm;
      if (temperature_k > 0.0)
        charge[i] += $sqrt(BOLTZMANN * temperature_k * total[i]) * normal();
    end
  endtask

  initial begin
    for (int side = 0; side < 2; side++)
      for (int k = 0; k < 11; k++)
        if (k < 5)
          driven_name[11 * side + k] = $sformatf("bl_%s%0d", side ? "n" : "p", k + 1);
        else
          driven_name[11 * side + k] = $sformatf("bp_%s%0d", side ? "n" : "p", k - 5);
    for (int i = 0; i < FLOATING; i++) begin
      c_ground[i] = 0.0;
      charge[i] = 0.0;
      for (int d = 0; d < DRIVEN; d++)
        c_driven[i][d] = 0.0;
      for (int j = 0; j < FLOATING; j++)
        c_floating[i][j] = 0.0;
    end
    read_parameters();
    invert();
    cmp = 1'b0;
    cmpb = 1'b1;
  end

  always @(vip or vin) begin
    if ($realtime > input_time) begin
      vip_before = vip_now;
      vin_before = vin_now;
      before_time = input_time;
    end
    vip_now = vip;
    vin_now = vin;
    input_time = $realtime;
  end

  // controls settle within a picosecond of each other
  always @(track or top_rst) begin
    #1;
    if (closed && !(track || top_rst))
      freeze(tracking);
    closed = track || top_rst;
    tracking = track;
  end

  // comparator, with the part of the last step left unsettled at the strobe
  always @(negedge clk) begin
    real difference, seen;
    #(STROBE_PS);
    difference = closed ? 0.0 : top_difference();
    seen = difference + settle_fraction * (last_difference - difference);
    last_difference = difference;
    cmp = seen - offset_v + noise_v * normal() > 0.0;
    cmpb = !cmp;
  end

endmodule
