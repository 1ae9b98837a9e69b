`timescale 1ps/1ps

// the Icarus shim maps the first node of a d_cosim port to the leftmost bit and carries at most
// 32 bits a port, so the vectors run upwards in node order and the outputs are split over three ports
module eskar_ctrl_cosim (
  input  logic [0:7]  inputs,
  output logic [0:23] controls,
  output logic [0:12] status,
  output logic [0:1]  enables
);

  logic [10:0] up, dn;
  logic [9:0]  code;

  eskar_ctrl dut (
    .clk         (inputs[0]),
    .rst_n       (inputs[1]),
    .cmp         (inputs[2]),
    .cal_repeats ({inputs[4], inputs[3]}),
    .track       (controls[0]),
    .top_rst     (controls[1]),
    .up          (up),
    .dn          (dn),
    .code        (code),
    .eoc         (status[10]),
    .cal_done    (status[11]),
    .cal_error   (status[12]),
    .pd          (inputs[5]),
    .cont        (inputs[6]),
    .start       (inputs[7]),
    .boost_en    (enables[0]),
    .comp_en     (enables[1])
  );

  for (genvar k = 0; k < 11; k++) begin : plates
    assign controls[2 + k]  = up[k];
    assign controls[13 + k] = dn[k];
  end

  for (genvar k = 0; k < 10; k++) begin : code_bits
    assign status[k] = code[k];
  end

  // calibration codes for the bench log, in half LSB, stored by the time cal_done rises
  // the leading newline ends the progress line that ngspice leaves open
  always @(posedge status[11]) begin
    #1;
    $display("\neskar_ctrl calibration: d_os %0.4f d_mis %0.4f %0.4f %0.4f %0.4f d_cal %0.4f %0.4f %0.4f %0.4f cal_error %0d",
             $itor(dut.d_os) / 16.0,
             $itor(dut.d_mis[0]) / 16.0, $itor(dut.d_mis[1]) / 16.0, $itor(dut.d_mis[2]) / 16.0, $itor(dut.d_mis[3]) / 16.0,
             $itor(dut.d_cal[0]) / 16.0, $itor(dut.d_cal[1]) / 16.0, $itor(dut.d_cal[2]) / 16.0, $itor(dut.d_cal[3]) / 16.0,
             status[12]);
  end

endmodule
