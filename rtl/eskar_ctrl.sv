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
  output logic        cal_error,
  input  logic        pd,
  input  logic        cont,
  input  logic        start,
  output logic        boost_en,
  output logic        comp_en
);

  typedef enum logic [2:0] {
    WAIT,
    OFFSET,
    RESIDUE,
    STORE,
    CONVERT,
    REST
  } mode_t;

  typedef enum logic [2:0] {
    RUNNING,
    SLEEPING,
    WAKING,
    IDLING,
    BIASING
  } power_t;

  // |D_os| above 20 half-LSB codes, in sixteenths
  localparam int OFFSET_LIMIT = 20 * 16;

  // wake-up counts, set from the analog benches
  localparam int WAKE_CYCLES = 12;
  localparam int BIAS_CYCLES = 1;

  // one booster pulse in this many idle cycles
  localparam int IDLE_PUMP_CYCLES = 16;

  localparam int COUNT_LIMIT = WAKE_CYCLES > IDLE_PUMP_CYCLES
                             ? (WAKE_CYCLES > BIAS_CYCLES ? WAKE_CYCLES : BIAS_CYCLES)
                             : (IDLE_PUMP_CYCLES > BIAS_CYCLES ? IDLE_PUMP_CYCLES : BIAS_CYCLES);
  localparam int COUNT_WIDTH = $clog2(COUNT_LIMIT);

  // synchronizers
  logic pd_meta, pd_sync;
  logic cont_meta, cont_sync;
  logic start_meta, start_sync, start_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_meta    <= 1'b0;
      pd_sync    <= 1'b0;
      cont_meta  <= 1'b0;
      cont_sync  <= 1'b0;
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      start_last <= 1'b0;
    end else begin
      pd_meta    <= pd;
      pd_sync    <= pd_meta;
      cont_meta  <= cont;
      cont_sync  <= cont_meta;
      start_meta <= start;
      start_sync <= start_meta;
      start_last <= start_sync;
    end
  end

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
  logic [9:1]         raw;
  logic signed [12:0] correction;
  logic signed [7:0]  correction_lsb;
  logic [1:0]         msb_index;

  assign msb_index = 2'(step - 4'd1);

  // sequence
  logic [2:0] last_repeat;
  logic       group_end;
  logic       frame_end;
  logic       begin_cal, begin_frame;
  logic       count_clk, main_clk, control_clk, lsb_clk, correction_clk, result_clk, cal_clk;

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
                mode_next = STORE;
              else
                cap_next = cap_index + 2'd1;
            end
          end
        end
      end

      // the last d_cal is stored as this ends
      STORE: begin
        if (step == 4'd1) begin
          step_next = 4'd0;
          if (cont_sync)
            mode_next = CONVERT;
          else
            mode_next = REST;
        end
      end

      // a single frame has already stopped the comparator for its reset cycle, so it ends here
      // whatever cont does meanwhile
      CONVERT: begin
        if (step == 4'd11) begin
          step_next = 4'd0;
          if (!comp_en)
            mode_next = REST;
        end
      end

      REST: begin
        step_next = 4'd0;
        if (begin_cal)
          mode_next = WAIT;
        else if (begin_frame)
          mode_next = CONVERT;
      end

      default: ;
    endcase

    // power-down abandons a frame or a calibration at once
    if (pd_sync) begin
      mode_next = REST;
      step_next = 4'd0;
      group_end = 1'b0;
    end
  end

  assign frame_end = !pd_sync
                  && ((mode == CONVERT && step == 4'd11 && !comp_en) || (mode == STORE && step == 4'd1 && !cont_sync));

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
      WAIT, STORE, REST: begin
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

      default: ;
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

  // the plates hold the decisions from the sign to b1 until the reset cycle
  assign raw = {up[10:6], up[4:1]};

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
  always_ff @(posedge control_clk or negedge rst_n) begin
    if (!rst_n) begin
      track    <= 1'b0;
      top_rst  <= 1'b1;
      up[10:5] <= 6'd0;
      dn[10:5] <= 6'd0;
    end else begin
      track    <= track_next;
      top_rst  <= top_rst_next;
      up[10:5] <= up_next[10:5];
      dn[10:5] <= dn_next[10:5];
    end
  end

  always_ff @(posedge lsb_clk or negedge rst_n) begin
    if (!rst_n) begin
      up[4:0] <= 5'd0;
      dn[4:0] <= 5'd0;
    end else begin
      up[4:0] <= up_next[4:0];
      dn[4:0] <= dn_next[4:0];
    end
  end

  always_ff @(posedge main_clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= WAIT;
      step <= 4'd0;
    end else begin
      mode <= mode_next;
      step <= step_next;
    end
  end

  always_ff @(posedge correction_clk or negedge rst_n) begin
    if (!rst_n)
      correction <= 13'sd0;
    else if (step == 4'd0)
      correction <= 13'sd0;
    else
      correction <= correction_decided;
  end

  // b0 and the code share the edge that starts the reset cycle, 10 cycles after track falls
  always_ff @(posedge result_clk or negedge rst_n) begin
    if (!rst_n) begin
      code           <= 10'd0;
      eoc            <= 1'b0;
      correction_lsb <= 8'sd0;
    end else begin
      eoc <= 1'b0;
      if (step == 4'd9)
        correction_lsb <= 8'((correction + 13'sd16) >>> 5);
      if (step == 4'd10 && !pd_sync) begin
        code <= cmp ? code_if_zero : code_if_one;
        eoc  <= 1'b1;
      end
    end
  end

  // calibration registers
  always_ff @(posedge cal_clk or negedge rst_n) begin
    if (!rst_n) begin
      repeat_count <= 3'd0;
      repeat_log   <= 2'd0;
      cap_index    <= 2'd0;
      polarity     <= 1'b0;
      cal_done     <= 1'b0;
      cal_error    <= 1'b0;
      acc          <= 12'sd0;
      d_os         <= 12'sd0;
      cal_sum      <= 13'sd0;
      store_os     <= 1'b0;
      store_mis    <= 1'b0;
      store_cal    <= 1'b0;
      store_index  <= 2'd0;
      for (int i = 0; i < 4; i++) begin
        d_mis[i] <= 12'sd0;
        d_cal[i] <= 12'sd0;
      end
    end else begin
      repeat_count <= repeat_next;
      cap_index    <= cap_next;
      polarity     <= polarity_next;
      if (mode == WAIT)
        repeat_log <= cal_repeats;
      if (mode_next == WAIT) begin
        repeat_count <= 3'd0;
        cap_index    <= 2'd0;
        polarity     <= 1'b0;
      end

      if (quantizing && !pd_sync)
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
        if (store_index == 2'd3)
          cal_done <= 1'b1;
      end

      // a calibration interrupted by pd starts again from nothing
      if (mode == WAIT) begin
        acc     <= 12'sd0;
        cal_sum <= 13'sd0;
      end
    end
  end

  // power modes, on the free-running clock
  power_t                 power, power_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic                   boost_next, comp_next;
  logic                   start_rise;
  logic                   storing;

  assign start_rise = start_sync && !start_last;

  always_comb begin
    power_next  = power;
    count_next  = '0;
    begin_cal   = 1'b0;
    begin_frame = 1'b0;

    case (power)
      RUNNING: begin
        if (frame_end)
          power_next = IDLING;
      end

      // a store still in flight may yet complete the calibration
      SLEEPING: begin
        if (!storing) begin
          if (cal_done) begin
            power_next = WAKING;
          end else begin
            power_next = RUNNING;
            begin_cal  = 1'b1;
          end
        end
      end

      WAKING: begin
        count_next = count + 1'b1;
        if (count == COUNT_WIDTH'(WAKE_CYCLES - 1)) begin
          count_next = '0;
          if (cont_sync) begin
            power_next  = RUNNING;
            begin_frame = 1'b1;
          end else begin
            power_next = IDLING;
          end
        end
      end

      IDLING: begin
        count_next = count + 1'b1;
        if (count == COUNT_WIDTH'(IDLE_PUMP_CYCLES - 1))
          count_next = '0;
        if (start_rise || cont_sync) begin
          power_next = BIASING;
          count_next = '0;
        end
      end

      BIASING: begin
        count_next = count + 1'b1;
        if (count == COUNT_WIDTH'(BIAS_CYCLES - 1)) begin
          count_next  = '0;
          power_next  = RUNNING;
          begin_frame = 1'b1;
        end
      end

      default: power_next = SLEEPING;
    endcase

    if (pd_sync) begin
      power_next  = SLEEPING;
      count_next  = '0;
      begin_cal   = 1'b0;
      begin_frame = 1'b0;
    end

    case (power_next)
      SLEEPING: begin
        boost_next = 1'b0;
        comp_next  = 1'b0;
      end
      IDLING: begin
        boost_next = count_next == COUNT_WIDTH'(IDLE_PUMP_CYCLES - 1);
        comp_next  = 1'b0;
      end
      default: begin
        boost_next = 1'b1;
        comp_next  = 1'b1;
        // A single frame pumps only while it tracks, when the top gate must hold its drive, and stops
        // the comparator for its reset cycle. Idle pumping refills the rest.
        if (power_next == BIASING)
          boost_next = 1'b0;
        if (power_next == RUNNING && mode == CONVERT && !cont_sync) begin
          boost_next = step == 4'd11;
          comp_next  = step != 4'd10;
        end
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      power    <= RUNNING;
      boost_en <= 1'b1;
      comp_en  <= 1'b1;
    end else begin
      power    <= power_next;
      boost_en <= boost_next;
      comp_en  <= comp_next;
    end
  end

  // the count rests at zero while running or asleep
  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else
      count <= count_next;
  end

  // clock gates
  // The sequencer stops in REST, the calibration registers once their last store is done,
  // and the correction, the code and the plates run only in the steps of a frame that change
  // them (or on pd). The analog controls have gates of their own, so that their short clock
  // trees keep them within tctrl.
  logic count_enable, main_enable, control_enable, lsb_enable, correction_enable, result_enable, cal_enable;

  assign storing           = store_os || store_mis || store_cal;
  assign count_enable      = power == WAKING || power == IDLING || power == BIASING;
  assign main_enable       = mode != REST || begin_cal || begin_frame;
  assign control_enable    = main_enable && (mode != CONVERT || step <= 4'd5 || step >= 4'd10 || pd_sync);
  assign lsb_enable        = main_enable && (mode != CONVERT || step >= 4'd6 || pd_sync);
  assign correction_enable = mode == CONVERT && step <= 4'd4;
  assign result_enable     = mode == CONVERT && step >= 4'd9;
  assign cal_enable        = mode == WAIT || mode == OFFSET || mode == RESIDUE || mode == STORE
                          || storing || begin_cal;

  sg13g2_lgcp_1 count_gate (.CLK(clk), .GATE(count_enable), .GCLK(count_clk));
  sg13g2_lgcp_1 main_gate (.CLK(clk), .GATE(main_enable), .GCLK(main_clk));
  sg13g2_lgcp_1 control_gate (.CLK(clk), .GATE(control_enable), .GCLK(control_clk));
  sg13g2_lgcp_1 lsb_gate (.CLK(clk), .GATE(lsb_enable), .GCLK(lsb_clk));
  sg13g2_lgcp_1 correction_gate (.CLK(clk), .GATE(correction_enable), .GCLK(correction_clk));
  sg13g2_lgcp_1 result_gate (.CLK(clk), .GATE(result_enable), .GCLK(result_clk));
  sg13g2_lgcp_1 cal_gate (.CLK(clk), .GATE(cal_enable), .GCLK(cal_clk));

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
