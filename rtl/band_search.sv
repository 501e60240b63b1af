`timescale 1ns / 1ps

module band_search #(
  parameter int KVCO_CYCLES = 48,
  // threshold below the target, (5 CENTRE N4^2 >> 9) in 1/128 of a 40-cycle count with N4 the
  // word in quarters: about half a band step, since the ring's band step in frequency grows as f^2
  parameter int CENTRE = 21
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        skip_search,
  input  logic        skip_kvco,
  input  logic [4:0]  band_preset,
  input  logic [20:0] word,
  input  logic [4:0]  count,
  output logic [4:0]  ring_step,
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

  // settling before each count and before the loop closes
  localparam int PRESET_SETTLE = 8;
  localparam int CLOSE_SETTLE  = 8;

  // (8 + code) dc = N64 KVCO_CYCLES / 103 sets I_CP K_VCO / N to 200 uA at 150 MHz/V and
  // N 19.3125, where dc is the count difference between the 0.60 and 1.10 V presets (10/36
  // of vdd, 0.5 V at 1.8 V), so that K_VCO = 200 dc / KVCO_CYCLES MHz/V, and N64 is the word
  // in steps of 1/64; the code is the smallest with 103 (17 + 2 code) dc >= 2 KVCO_CYCLES N64,
  // the nearest in pump current
  localparam int PUMP_RATIO = 103;

  typedef enum logic [2:0] {
    IDLE,
    SEARCH,
    PRESET_LOW,
    PRESET_HIGH,
    PUMP
  } phase_t;

  phase_t      phase;
  logic [4:0]  count_meta;
  logic [4:0]  count_sync;
  logic [4:0]  count_binary;
  logic [4:0]  count_last;
  logic [9:0]  total;
  logic [9:0]  total_next;
  logic [6:0]  cycle;
  logic [5:0]  window;
  logic [2:0]  bit_index;
  logic        in_window;
  logic        last_cycle;
  logic [16:0] measured;
  logic [16:0] wanted;
  logic [10:0] centring_table [128];
  logic [16:0] centring;
  logic signed [20:0] target;
  logic signed [20:0] low;
  logic signed [20:0] offset;
  logic signed [20:0] span;
  logic        below;
  logic        above;
  logic [3:0]  code;
  logic [3:0]  step;
  logic [4:0]  trial;
  logic [25:0] pump_have;
  logic [25:0] pump_want;
  logic        decided;
  logic [3:0]  settle;

  assign kvco = phase == PRESET_LOW || phase == PRESET_HIGH || phase == PUMP;

  // gray counter samples, two flops against a sample taken mid-transition
  assign count_binary = {count_sync[4],
                         ^count_sync[4:3],
                         ^count_sync[4:2],
                         ^count_sync[4:1],
                         ^count_sync[4:0]};

  assign ring_step = count_binary - count_last;

  // intervals counted in a search step: the first starts at the edge that set the band;
  // the counts of a preset's settling are cleared below
  assign in_window  = phase != SEARCH || (cycle >= 7'd2 && cycle < 7'(window) + 7'd2);
  assign last_cycle = cycle == 7'(window) + 7'd1;
  assign total_next = total + (in_window ? 10'(ring_step) : 10'd0);

  // search decision against N in steps of 1/64, which is word[20:10], less half a band step,
  // so that the kept band locks near the middle tap
  for (genvar q = 0; q < 128; q++) begin : g_centring
    assign centring_table[q] = 11'((q * q * 5 * CENTRE) >> 9);
  end
  assign centring = 17'(centring_table[word[20:14]]);
  assign measured = {total_next, 7'd0};
  assign wanted   = window == 6'd40 ? (17'(word[20:10]) << 5) + (17'(word[20:10]) << 3) - centring
                                    : (17'(word[20:10]) << 3) + (17'(word[20:10]) << 1) - (centring >> 2);

  // target and counts in 1/128 of a count over KVCO_CYCLES
  assign target = 21'(word[20:10]) * 21'(KVCO_CYCLES);
  assign low    = {4'd0, count_low, 7'd0};
  assign offset = target - low;
  assign span   = {4'd0, count_high, 7'd0} - low;
  assign below  = offset < 0;
  assign above  = target > {4'd0, count_high, 7'd0};

  // pump code, binary search for the smallest code past the rounding point
  assign trial     = 5'(code + step) - 5'd1;
  assign pump_have = 26'(PUMP_RATIO) * 26'(6'd17 + {trial, 1'b0}) * 26'(span[16:7]);
  assign pump_want = 26'(2 * KVCO_CYCLES) * 26'(word[20:10]);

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
      code        <= '0;
      step        <= '0;
      decided     <= 1'b0;
      settle      <= '0;
    end else begin
      count_meta <= count;
      count_sync <= count_meta;
      count_last <= count_binary;
      cycle      <= cycle == '1 ? cycle : cycle + 7'd1;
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
              band[0] <= measured >= wanted;
              if (!skip_kvco) begin
                phase <= PRESET_LOW;
                sel   <= SEL_LOW;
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

        // the 1.10 V preset starts as the last 0.60 V sample is taken; the two samples
        // still in the synchronizer finish the 0.60 V count
        PRESET_LOW: begin
          if (cycle == 7'(PRESET_SETTLE + 1))
            total <= '0;
          if (cycle == 7'(PRESET_SETTLE + KVCO_CYCLES - 1)) begin
            phase <= PRESET_HIGH;
            sel   <= SEL_HIGH;
            cycle <= '0;
          end
        end

        PRESET_HIGH: begin
          if (cycle == 7'd1)
            count_low <= total_next;
          if (cycle == 7'(PRESET_SETTLE + 1))
            total <= '0;
          if (cycle == 7'(PRESET_SETTLE + KVCO_CYCLES + 1)) begin
            count_high <= total_next;
            fcount_en  <= 1'b0;
            phase      <= PUMP;
            cycle      <= '0;
            code       <= '0;
            step       <= 4'd8;
            decided    <= 1'b0;
          end
        end

        // counted once: the close preset nearest the interpolated lock vctrl, and for a
        // target off the counted range one band toward it at the 0.85 V preset
        PUMP: begin
          if (cycle == '0) begin
            range_valid <= span > 0 && !below && !above;
            settle      <= 4'(CLOSE_SETTLE);
            if (below || above) begin
              sel <= SEL_MID;
              if (below && band != 5'd31)
                band <= band + 5'd1;
              else if (above && band != 5'd0)
                band <= band - 5'd1;
            end else if (offset <<< 2 < span)
              sel <= SEL_LOW;
            else if (offset <<< 2 > span + (span <<< 1))
              settle <= '0;
            else
              sel <= SEL_MID;
          end else if (settle != '0)
            settle <= settle - 4'd1;

          if (step != '0) begin
            if (pump_have < pump_want)
              code <= code + step;
            step <= step >> 1;
          end else if (!decided) begin
            icp     <= span > 0 ? code : 4'd8;
            decided <= 1'b1;
          end

          if (decided && settle == '0) begin
            phase <= IDLE;
            busy  <= 1'b0;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
