`timescale 1ns / 1ps

module regs #(
  parameter int KVCO_CYCLES = 48
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [23:0] reg_wdata,
  output logic [23:0] reg_rdata,
  input  logic        lock,
  input  logic [3:0]  state,
  input  logic        cal_done,
  input  logic        rail,
  input  logic        ring_timeout,
  input  logic [4:0]  band,
  input  logic [3:0]  icp,
  input  logic [5:0]  gain_trim,
  input  logic [5:0]  offset_trim,
  input  logic        range_valid,
  input  logic [9:0]  count_low,
  input  logic [9:0]  count_high,
  output logic [20:0] word,
  output logic        cancel,
  output logic        calibrate,
  output logic        rerun,
  output logic        band_override_en,
  output logic        pump_override_en,
  output logic [4:0]  band_override,
  output logic [3:0]  pump_override,
  output logic        restart
);

  localparam logic [3:0] ADDR_WORD    = 4'd0;
  localparam logic [3:0] ADDR_CONTROL = 4'd1;
  localparam logic [3:0] ADDR_BAND    = 4'd2;
  localparam logic [3:0] ADDR_PUMP    = 4'd3;
  localparam logic [3:0] ADDR_STATUS  = 4'd4;
  localparam logic [3:0] ADDR_TRIMS   = 4'd5;

  localparam logic [20:0] WORD_RESET = 21'(19 * 65536 + 20480);
  localparam logic [20:0] WORD_MIN   = 21'(11 * 65536);
  localparam logic [20:0] WORD_MAX   = 21'(22 * 65536);

  // trim window 0.15 and the spacing of steps, 101 cycles (2.02 us)
  localparam logic [21:0] TRIM_STEP  = 22'd9830;
  localparam logic [6:0]  STEP_SPACE = 7'd100;

  logic [20:0] target;
  logic        refused;
  logic        ring_late;
  logic        accept;
  logic        reject;
  logic signed [21:0] delta;
  logic [21:0] distance;
  logic        in_band;
  logic [20:0] target_counts;
  logic [6:0]  timer;

  // write checks
  logic word_bad;
  logic control_bad;
  logic band_bad;
  logic pump_bad;

  assign word_bad    = reg_wdata[23:21] != '0 || reg_wdata[20:0] < WORD_MIN || reg_wdata[20:0] > WORD_MAX;
  assign control_bad = reg_wdata[23:5] != '0;
  assign band_bad    = reg_wdata[23:5] != '0;
  assign pump_bad    = reg_wdata[23:4] != '0;

  always_comb begin
    case (reg_addr)
      ADDR_WORD:    reject = word_bad;
      ADDR_CONTROL: reject = control_bad;
      ADDR_BAND:    reject = band_bad;
      ADDR_PUMP:    reject = pump_bad;
      ADDR_STATUS:  reject = 1'b0;
      default:      reject = 1'b1;
    endcase
  end

  assign accept = reg_write && !reject;

  // moves of the applied word
  assign delta     = $signed({1'b0, target}) - $signed({1'b0, word});
  assign distance  = delta[21] ? 22'(-delta) : 22'(delta);
  assign target_counts = 21'(target[20:10]) * 21'(KVCO_CYCLES);
  assign in_band       = range_valid
                      && target_counts >= {4'd0, count_low, 7'd0}
                      && target_counts <= {4'd0, count_high, 7'd0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target           <= WORD_RESET;
      word             <= WORD_RESET;
      cancel           <= 1'b1;
      calibrate        <= 1'b1;
      rerun            <= 1'b0;
      band_override_en <= 1'b0;
      pump_override_en <= 1'b0;
      band_override    <= 5'd16;
      pump_override    <= 4'd8;
      refused          <= 1'b0;
      ring_late        <= 1'b0;
      restart          <= 1'b0;
      timer            <= '0;
    end else begin
      rerun   <= 1'b0;
      restart <= 1'b0;

      if (reg_write && reject)
        refused <= 1'b1;
      if (ring_timeout)
        ring_late <= 1'b1;

      if (accept) begin
        case (reg_addr)
          ADDR_WORD:    target <= reg_wdata[20:0];
          ADDR_CONTROL: begin
            cancel           <= reg_wdata[0];
            calibrate        <= reg_wdata[1];
            rerun            <= reg_wdata[2];
            band_override_en <= reg_wdata[3];
            pump_override_en <= reg_wdata[4];
          end
          ADDR_BAND:    band_override <= reg_wdata[4:0];
          ADDR_PUMP:    pump_override <= reg_wdata[3:0];
          ADDR_STATUS:  begin
            refused   <= 1'b0;
            ring_late <= 1'b0;
          end
          default:      ;
        endcase
      end

      if (timer != '0)
        timer <= timer - 7'd1;

      // unlocked or beyond the band: the whole move at once, with a new search
      // when it leaves the trim window; locked inside the band: steps of at
      // most 0.15, at least 2 us apart at the modulator
      if (delta != '0) begin
        if (!lock) begin
          word    <= target;
          restart <= distance > TRIM_STEP;
        end else if (distance <= TRIM_STEP) begin
          if (timer == '0) begin
            word  <= target;
            timer <= STEP_SPACE;
          end
        end else if (in_band) begin
          if (timer == '0) begin
            word  <= delta[21] ? word - 21'(TRIM_STEP) : word + 21'(TRIM_STEP);
            timer <= STEP_SPACE;
          end
        end else begin
          word    <= target;
          restart <= 1'b1;
        end
      end
    end
  end

  // reads
  always_comb begin
    case (reg_addr)
      ADDR_WORD:    reg_rdata = {3'd0, target};
      ADDR_CONTROL: reg_rdata = {19'd0, pump_override_en, band_override_en, 1'b0, calibrate, cancel};
      ADDR_BAND:    reg_rdata = {19'd0, band_override};
      ADDR_PUMP:    reg_rdata = {20'd0, pump_override};
      ADDR_STATUS:  reg_rdata = {5'd0, ring_late, word != target, icp, band, state, refused, rail, cal_done, lock};
      ADDR_TRIMS:   reg_rdata = {10'd0, offset_trim, 2'd0, gain_trim};
      default:      reg_rdata = '0;
    endcase
  end

endmodule
