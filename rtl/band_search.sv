`timescale 1ns / 1ps

module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        skip_search,
  input  logic        skip_kvco,
  input  logic [4:0]  band_preset,
  input  logic [20:0] word,
  input  logic [4:0]  count,
  output logic [4:0]  band,
  output logic [3:0]  icp,
  output logic [1:0]  sel,
  output logic        fcount_en,
  output logic        busy,
  output logic        kvco,
  output logic        range_valid,
  output logic [9:0]  count_low,
  output logic [9:0]  count_high
);

  localparam logic [1:0] SEL_LOW  = 2'b00;
  localparam logic [1:0] SEL_MID  = 2'b01;
  localparam logic [1:0] SEL_HIGH = 2'b10;

  // cycles of the 0.70 V and 1.00 V counts, and the settling before each
  localparam int KVCO_CYCLES  = 33;
  localparam int PRESET_SETTLE = 8;
  localparam int PUMP_SETTLE  = 8;

  // (8 + code) dc = 12.303 N sets I_CP K_VCO / N to 200 uA at 150 MHz/V and
  // N 19.3125, with dc the count difference over 33 cycles and 0.3 V; twice
  // the ratio is taken as 197/8
  localparam logic [7:0] PUMP_RATIO = 8'd197;

  typedef enum logic [2:0] {
    IDLE,
    SEARCH,
    PRESET_LOW,
    PRESET_HIGH,
    PUMP,
    CENTRE
  } phase_t;

  phase_t      phase;
  logic [4:0]  count_meta;
  logic [4:0]  count_sync;
  logic [4:0]  count_binary;
  logic [4:0]  count_last;
  logic [4:0]  count_step;
  logic [9:0]  total;
  logic [9:0]  total_next;
  logic [5:0]  cycle;
  logic [5:0]  window;
  logic [2:0]  bit_index;
  logic        adjusted;
  logic [3:0]  code;
  logic        in_window;
  logic        last_cycle;
  logic [16:0] measured;
  logic [16:0] wanted;
  logic [16:0] target_33;
  logic        below;
  logic        above;
  logic signed [10:0] spread;
  logic [10:0] coarse;
  logic [15:0] pump_level;
  logic [24:0] pump_have;
  logic [24:0] pump_want;

  assign kvco = phase != IDLE && phase != SEARCH;

  // gray counter samples, two flops against a sample taken mid-transition
  assign count_binary = {count_sync[4],
                         ^count_sync[4:3],
                         ^count_sync[4:2],
                         ^count_sync[4:1],
                         ^count_sync[4:0]};

  assign count_step = count_binary - count_last;

  // intervals counted in a step: the first starts at the edge that set the band
  assign in_window  = cycle >= 6'd2 && cycle < window + 6'd2;
  assign last_cycle = cycle == window + 6'd1;
  assign total_next = total + (in_window ? 10'(count_step) : 10'd0);

  // counts against N in steps of 1/64, which is word[20:10]
  assign coarse = word[20:10];

  // search decision: the trial band is at or above the target
  assign measured = {total_next, 7'd0};
  assign wanted   = window == 6'd40 ? (17'(coarse) << 5) + (17'(coarse) << 3)
                                    : (17'(coarse) << 3) + (17'(coarse) << 1);

  // band range check against the target
  assign target_33 = (17'(coarse) << 5) + 17'(coarse);
  assign below = target_33 < {count_low, 7'd0};
  assign above = target_33 > {total_next, 7'd0};

  // pump code search, rounding to the nearest code: pump_level steps through
  // (2 (8 + code) + 1) dc
  assign spread    = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
  assign pump_have = {pump_level, 9'd0};
  assign pump_want = 25'(PUMP_RATIO) * 25'(coarse);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_meta  <= '0;
      count_sync  <= '0;
      count_last  <= '0;
      phase       <= IDLE;
      band        <= 5'd16;
      icp         <= 4'd8;
      sel         <= SEL_MID;
      fcount_en   <= 1'b0;
      busy        <= 1'b0;
      range_valid <= 1'b0;
      count_low   <= '0;
      count_high  <= '0;
      total       <= '0;
      cycle       <= '0;
      window      <= '0;
      bit_index   <= '0;
      adjusted    <= 1'b0;
      code        <= '0;
      pump_level  <= '0;
    end else begin
      count_meta <= count;
      count_sync <= count_meta;
      count_last <= count_binary;
      cycle      <= cycle + 6'd1;
      total      <= total_next;

      if (abort) begin
        phase     <= IDLE;
        busy      <= 1'b0;
        fcount_en <= 1'b0;
        sel       <= SEL_MID;
      end else case (phase)
        IDLE: begin
          if (start) begin
            busy        <= 1'b1;
            range_valid <= 1'b0;
            adjusted    <= 1'b0;
            cycle       <= '0;
            total       <= '0;
            sel         <= SEL_MID;
            if (!skip_search) begin
              phase     <= SEARCH;
              fcount_en <= 1'b1;
              band      <= 5'b10000;
              bit_index <= 3'd4;
              window    <= 6'd10;
            end else begin
              band <= band_preset;
              if (!skip_kvco) begin
                phase     <= PRESET_LOW;
                fcount_en <= 1'b1;
                sel       <= SEL_LOW;
                window    <= 6'(PRESET_SETTLE + KVCO_CYCLES);
              end else begin
                phase <= IDLE;
                busy  <= 1'b0;
              end
            end
          end
        end

        SEARCH: begin
          if (last_cycle) begin
            cycle <= '0;
            total <= '0;
            if (bit_index == 3'd0) begin
              band[0]    <= measured >= wanted;
              if (!skip_kvco) begin
                phase  <= PRESET_LOW;
                sel    <= SEL_LOW;
                window <= 6'(PRESET_SETTLE + KVCO_CYCLES);
              end else begin
                phase     <= IDLE;
                fcount_en <= 1'b0;
                busy      <= 1'b0;
              end
            end else begin
              band[bit_index]        <= measured >= wanted;
              band[bit_index - 3'd1] <= 1'b1;
              bit_index              <= bit_index - 3'd1;
              window                 <= bit_index == 3'd1 ? 6'd40 : 6'd10;
            end
          end
        end

        // counts of the preset settling time are discarded below
        PRESET_LOW: begin
          if (cycle == 6'(PRESET_SETTLE + 1))
            total <= '0;
          if (last_cycle) begin
            count_low <= total_next;
            phase     <= PRESET_HIGH;
            sel       <= SEL_HIGH;
            cycle     <= '0;
            total     <= '0;
          end
        end

        PRESET_HIGH: begin
          if (cycle == 6'(PRESET_SETTLE + 1))
            total <= '0;
          if (last_cycle) begin
            count_high <= total_next;
            cycle      <= '0;
            total      <= '0;

            // one band further when the target is off the measured range,
            // counted again at once
            if (!adjusted && below && band != 5'd31) begin
              adjusted <= 1'b1;
              band     <= band + 5'd1;
              phase    <= PRESET_LOW;
              sel      <= SEL_LOW;
            end else if (!adjusted && above && band != 5'd0) begin
              adjusted <= 1'b1;
              band     <= band - 5'd1;
              phase    <= PRESET_LOW;
              sel      <= SEL_LOW;
            end else begin
              pump_level <= 16'(total_next - count_low) * 16'd17;
              phase      <= PUMP;
              sel        <= SEL_MID;
              fcount_en  <= 1'b0;
              code       <= '0;
            end
          end
        end

        PUMP: begin
          if (spread <= 0 || code == 4'd15 || pump_have >= pump_want) begin
            icp         <= spread <= 0 ? 4'd8 : code;
            range_valid <= spread > 0;
            phase       <= CENTRE;
          end else begin
            code       <= code + 4'd1;
            pump_level <= pump_level + 16'(spread[9:0] << 1);
          end
        end

        // the 0.85 V preset settles before the loop closes
        CENTRE: begin
          if (cycle >= 6'(PUMP_SETTLE)) begin
            phase <= IDLE;
            busy  <= 1'b0;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
