module eskar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
  input  logic [1:0]  cal_repeats,
  output logic        track,
  output logic        top_rst,
  output logic [10:0] up,
  output logic [10:0] dn,
  output logic [9:0]  code,
  output logic        eoc,
  output logic        cal_done,
  output logic        cal_error
);

  typedef enum logic [1:0] {
    WAIT,
    OFFSET,
    RESIDUE,
    CONVERT
  } mode_t;

  // |D_os| above 20 half-LSB codes, in sixteenths
  localparam int OFFSET_LIMIT = 20 * 16;

  mode_t       mode, mode_next;
  logic [3:0]  step, step_next;
  logic [2:0]  repeat_count, repeat_next;
  logic [1:0]  repeat_log;
  logic [1:0]  cap_index, cap_next;
  logic        polarity, polarity_next;

  logic        track_next, top_rst_next;
  logic [10:0] up_next, dn_next;

  // calibration arithmetic, in sixteenths of a half LSB
  logic signed [11:0] acc;
  logic signed [11:0] d_os;
  logic signed [11:0] d_mis [4];
  logic signed [11:0] d_cal [4];
  logic signed [12:0] cal_sum;
  logic               store_os, store_mis, store_cal;
  logic [1:0]         store_index;

  // conversion
  logic [9:0]         raw;
  logic signed [12:0] correction;
  logic signed [7:0]  correction_lsb;
  logic [1:0]         msb_index;

  assign msb_index = 2'(step - 4'd1);

  // sequence
  logic [2:0] last_repeat;
  logic       group_end;

  assign last_repeat = (3'd1 << repeat_log) - 3'd1;

  always_comb begin
    mode_next     = mode;
    step_next     = step + 4'd1;
    repeat_next   = repeat_count;
    cap_next      = cap_index;
    polarity_next = polarity;
    group_end     = 1'b0;

    case (mode)
      WAIT: begin
        if (step == 4'd15) begin
          mode_next = OFFSET;
          step_next = 4'd0;
        end
      end

      OFFSET: begin
        if (step == 4'd7) begin
          step_next = 4'd0;
          if (repeat_count == last_repeat) begin
            repeat_next = 3'd0;
            mode_next   = RESIDUE;
            group_end   = 1'b1;
          end else begin
            repeat_next = repeat_count + 3'd1;
          end
        end
      end

      RESIDUE: begin
        if (step == 4'd9) begin
          step_next = 4'd0;
          if (repeat_count != last_repeat) begin
            repeat_next = repeat_count + 3'd1;
          end else begin
            repeat_next = 3'd0;
            if (!polarity) begin
              polarity_next = 1'b1;
            end else begin
              polarity_next = 1'b0;
              group_end     = 1'b1;
              if (cap_index == 2'd3)
                mode_next = CONVERT;
              else
                cap_next = cap_index + 2'd1;
            end
          end
        end
      end

      CONVERT: begin
        if (step == 4'd11)
          step_next = 4'd0;
      end
    endcase
  end

  // plates for the next cycle
  // cap_index 0 to 3 selects M5 to M2 at bit 10 - cap_index
  logic [10:0] lower_msb;
  logic [10:0] residue_cap;

  always_comb begin
    residue_cap = 11'd0;
    residue_cap[10 - cap_next] = 1'b1;
    lower_msb = (residue_cap - 11'd1) & ~11'd31;
  end

  always_comb begin
    track_next   = 1'b0;
    top_rst_next = 1'b0;
    up_next      = up;
    dn_next      = dn;

    case (mode_next)
      WAIT: begin
        top_rst_next = 1'b1;
        up_next      = 11'd0;
        dn_next      = 11'd0;
      end

      // reset, release, then Q0 to Q5 switching L5 to L1
      OFFSET: begin
        case (step_next)
          4'd0: begin
            top_rst_next = 1'b1;
            up_next      = 11'd0;
            dn_next      = 11'd0;
          end
          4'd1, 4'd2: ;
          default: begin
            up_next[7 - step_next] = !cmp;
            dn_next[7 - step_next] = cmp;
          end
        endcase
      end

      // preset, release, flip, settle, then Q0 to Q5
      RESIDUE: begin
        case (step_next)
          4'd0: begin
            top_rst_next = 1'b1;
            up_next      = polarity_next ? 11'd0 : lower_msb;
            dn_next      = polarity_next ? lower_msb : 11'd0;
          end
          4'd2: begin
            up_next = polarity ? 11'd0 : residue_cap;
            dn_next = polarity ? residue_cap : 11'd0;
          end
          4'd1, 4'd3, 4'd4: ;
          default: begin
            up_next[9 - step_next] = !cmp;
            dn_next[9 - step_next] = cmp;
          end
        endcase
      end

      // tracking, sign, M5 to M1, L5 to L2, reset
      CONVERT: begin
        case (step_next)
          4'd0: begin
            track_next = 1'b1;
            up_next    = 11'd0;
            dn_next    = 11'd0;
          end
          4'd1: ;
          4'd2, 4'd3, 4'd4, 4'd5, 4'd6: begin
            up_next[12 - step_next] = !cmp;
            dn_next[12 - step_next] = cmp;
          end
          4'd7, 4'd8, 4'd9, 4'd10: begin
            up_next[11 - step_next] = !cmp;
            dn_next[11 - step_next] = cmp;
          end
          default: begin
            top_rst_next = 1'b1;
            up_next      = 11'd0;
            dn_next      = 11'd0;
          end
        endcase
      end
    endcase
  end

  // decision weights in quarter LSB, 32 for d0 down to 1 for d5
  logic               quantizing;
  logic               acc_negate;
  logic [5:0]         weight;
  logic signed [11:0] acc_up, acc_down;

  always_comb begin
    quantizing = 1'b0;
    weight     = 6'd0;
    if (mode == OFFSET && step >= 4'd2) begin
      quantizing = 1'b1;
      weight     = 6'd32 >> (step - 4'd2);
    end else if (mode == RESIDUE && step >= 4'd4) begin
      quantizing = 1'b1;
      weight     = 6'd32 >> (step - 4'd4);
    end
    acc_negate = mode == RESIDUE && polarity;
    acc_up     = acc + $signed({6'd0, weight});
    acc_down   = acc - $signed({6'd0, weight});
  end

  // averaging over 1 to 8 repeats stays exact in sixteenths until D_mis halves it
  logic signed [15:0] acc_scaled;
  logic signed [11:0] mis_value;
  logic signed [12:0] cal_diff;
  logic signed [11:0] cal_value;

  assign acc_scaled = $signed({{4{acc[11]}}, acc}) <<< (2'd3 - repeat_log);
  assign mis_value  = 12'((acc_scaled + 16'sd1) >>> 1);
  assign cal_diff   = $signed({d_mis[store_index][11], d_mis[store_index]}) - cal_sum;
  assign cal_value  = 12'((cal_diff + 13'sd1) >>> 1);

  // corrected code, rounded once and saturated
  logic signed [11:0] code_base;
  logic [9:0]         code_if_one, code_if_zero;

  assign code_base = $signed({2'b00, raw[9:1], 1'b0}) + $signed({{4{correction_lsb[7]}}, correction_lsb});

  assign code_if_zero = code_base < 0 ? 10'd0
                      : code_base > 12'sd1023 ? 10'd1023
                      : code_base[9:0];
  assign code_if_one  = code_base < 0 ? 10'd0
                      : code_base >= 12'sd1023 ? 10'd1023
                      : code_base[9:0] + 10'd1;

  // the selects are kept as their own modules, because synthesis would otherwise
  // fold each pair of sums into one adder with cmp on its carry input
  logic signed [11:0] acc_decided;
  logic signed [12:0] correction_decided;

  eskar_ctrl_select #(.WIDTH(12)) acc_select (
    .select(cmp ^ acc_negate), .one(acc_up), .zero(acc_down), .out(acc_decided));
  eskar_ctrl_select #(.WIDTH(13)) correction_select (
    .select(cmp), .one(correction - d_cal[msb_index]), .zero(correction + d_cal[msb_index]),
    .out(correction_decided));

  // cmp arrives late in the cycle, so it only selects between values that are ready
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode         <= WAIT;
      step         <= 4'd0;
      repeat_count <= 3'd0;
      repeat_log   <= 2'd0;
      cap_index    <= 2'd0;
      polarity     <= 1'b0;
      track        <= 1'b0;
      top_rst      <= 1'b1;
      up           <= 11'd0;
      dn           <= 11'd0;
      code         <= 10'd0;
      eoc          <= 1'b0;
      cal_done     <= 1'b0;
      cal_error    <= 1'b0;
      acc          <= 12'sd0;
      d_os         <= 12'sd0;
      cal_sum      <= 13'sd0;
      store_os     <= 1'b0;
      store_mis    <= 1'b0;
      store_cal    <= 1'b0;
      store_index  <= 2'd0;
      raw          <= 10'd0;
      correction   <= 13'sd0;
      correction_lsb <= 8'sd0;
      for (int i = 0; i < 4; i++) begin
        d_mis[i] <= 12'sd0;
        d_cal[i] <= 12'sd0;
      end
    end else begin
      mode         <= mode_next;
      step         <= step_next;
      repeat_count <= repeat_next;
      cap_index    <= cap_next;
      polarity     <= polarity_next;
      track        <= track_next;
      top_rst      <= top_rst_next;
      up           <= up_next;
      dn           <= dn_next;

      if (mode == WAIT)
        repeat_log <= cal_repeats;

      // calibration
      if (quantizing)
        acc <= acc_decided;

      store_os  <= group_end && mode == OFFSET;
      store_mis <= group_end && mode == RESIDUE;
      store_cal <= store_mis;
      if (group_end)
        store_index <= cap_index;

      if (store_os) begin
        d_os      <= 12'(acc_scaled);
        cal_error <= acc_scaled > OFFSET_LIMIT || acc_scaled < -OFFSET_LIMIT;
        acc       <= 12'sd0;
      end

      if (store_mis) begin
        d_mis[store_index] <= mis_value;
        acc                <= 12'sd0;
      end

      if (store_cal) begin
        d_cal[store_index] <= cal_value;
        cal_sum            <= cal_sum + cal_value;
      end

      if (mode_next == CONVERT)
        cal_done <= 1'b1;

      // conversion
      eoc <= 1'b0;
      if (mode == CONVERT) begin
        if (step == 4'd0)
          correction <= 13'sd0;
        if (step >= 4'd1 && step <= 4'd10)
          raw[10 - step] <= !cmp;
        if (step >= 4'd1 && step <= 4'd4)
          correction <= correction_decided;
        if (step == 4'd9)
          correction_lsb <= 8'((correction + 13'sd16) >>> 5);
        // b0 and the code share the edge that starts the reset cycle, 10 cycles after track falls
        if (step == 4'd10) begin
          code <= cmp ? code_if_zero : code_if_one;
          eoc  <= 1'b1;
        end
      end
    end
  end

endmodule

(* keep_hierarchy *)
module eskar_ctrl_select #(parameter int WIDTH = 12) (
  input  logic             select,
  input  logic [WIDTH-1:0] one,
  input  logic [WIDTH-1:0] zero,
  output logic [WIDTH-1:0] out
);
  assign out = select ? one : zero;
endmodule
