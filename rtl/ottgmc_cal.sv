// Start-up calibration of the filter arrays. The logic leaves reset two clk edges after en and bias_ok are both
// high, powers the replica and lets it settle for 40 cycles. A 5-bit successive approximation then spends three
// cycles a bit: reset the replica with the trial code, integrate for one period, and hold while the comparator
// strobes on the falling edge. The kept code drives the 23 array lines unless trim_ovr selects trim_in.
module ottgmc_cal (
    input  logic        clk,
    input  logic        en,
    input  logic        bias_ok,
    input  logic        dec,
    input  logic        trim_ovr,
    input  logic [1:0]  mode,
    input  logic [4:0]  trim_in,
    output logic        done,
    output logic [4:0]  code,
    output logic        rep_pd,
    output logic        rep_rst,
    output logic        rep_int,
    output logic        strobe,
    output logic [4:0]  rep_code,
    output logic [22:0] line
);

  localparam int SettleCycles = 40;

  localparam logic [2:0] SETTLE    = 3'd0;
  localparam logic [2:0] RESET     = 3'd1;
  localparam logic [2:0] INTEGRATE = 3'd2;
  localparam logic [2:0] HOLD      = 3'd3;
  localparam logic [2:0] FINISHED  = 3'd4;

  logic       run;
  logic [1:0] sync;
  logic       rst_n;
  logic [2:0] state;
  logic [2:0] state_next;
  logic [5:0] count;
  logic [4:0] trial;
  logic       last_bit;
  logic [4:0] sar;
  logic [4:0] effective;
  logic       en_b;
  logic       en_c;
  logic       en_d;

  // Reset synchroniser
  assign run = en & bias_ok;

  always_ff @(posedge clk or negedge run) begin
    if (!run) sync <= 2'b00;
    else      sync <= {sync[0], 1'b1};
  end

  assign rst_n = sync[1];

  // Sequencer
  // SETTLE ends when count reaches 40, not 39, because rep_pd falls one cycle after release, so the replica is
  // powered for 40 full cycles before the reset cycle of bit 4.
  assign last_bit = trial[0];

  always_comb begin
    state_next = state;
    case (state)
      SETTLE:    if (count == SettleCycles) state_next = RESET;
      RESET:     state_next = INTEGRATE;
      INTEGRATE: state_next = HOLD;
      HOLD:      state_next = last_bit ? FINISHED : RESET;
      default:   state_next = FINISHED;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SETTLE;
      count <= '0;
    end else begin
      state <= state_next;
      if (state == SETTLE) count <= count + 6'd1;
    end
  end

  // Search register
  // trial is one-hot on the bit under test, and sar holds the kept bits with the trial bit already set.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial <= 5'b10000;
      sar   <= 5'b10000;
    end else if (state == HOLD) begin
      trial <= trial >> 1;
      sar   <= (sar & ~trial) | (dec ? trial : 5'b00000) | (trial >> 1);
    end
  end

  // Replica controls
  // Every control leaves a flop so that rep_int rises and falls through the same path and is exactly one period.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rep_pd  <= 1'b1;
      rep_rst <= 1'b1;
      rep_int <= 1'b0;
      done    <= 1'b0;
    end else begin
      rep_pd  <= state_next == FINISHED;
      rep_rst <= state_next == SETTLE || state_next == RESET || state_next == FINISHED;
      rep_int <= state_next == INTEGRATE;
      done    <= state_next == FINISHED;
    end
  end

  // Comparator strobe
  // The strobe rises half a period into the hold cycle and falls half a period after dec is taken.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe <= 1'b0;
    else        strobe <= state == HOLD;
  end

  assign code     = sar;
  assign rep_code = sar;

  // Array line decoder
  assign effective = trim_ovr ? trim_in : sar;
  assign en_b      = mode != 2'b00;
  assign en_c      = mode[1];
  assign en_d      = mode == 2'b11;

  assign line = {en_d, en_c, en_b,
                 effective & {5{en_d}},
                 effective & {5{en_c}},
                 effective & {5{en_b}},
                 effective};

endmodule
