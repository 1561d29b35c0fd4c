// Start-up calibration of the filter arrays. Once en and bias_ok are both high, the logic leaves reset through a
// two-flop synchroniser, powers the replica and lets it settle for SettleCycles cycles. Two 7-bit successive
// approximations follow, the second with swap high and the comparator decision inverted, at three cycles a bit:
// reset the replica with the trial code, integrate for one period, hold while the comparator strobes on the
// falling edge. The final code is the mean of the two 7-bit codes truncated to five bits, and it drives the 23
// array lines unless trim_ovr selects trim_in.
module ottgmc_cal #(
    parameter int SettleCycles = 40
) (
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
    output logic        swap,
    output logic        strobe,
    output logic [6:0]  rep_code,
    output logic [22:0] line
);

  // The first search's register is idle until that search ends, so it counts the settling cycles instead of a
  // counter of its own. It starts at 64, which makes the idle code 16.
  localparam logic [6:0] SettleStart = 7'd64;
  localparam logic [6:0] SettleEnd   = SettleStart + 7'(SettleCycles);

  if (SettleCycles < 1 || SettleCycles > 63) begin : settle_range
    $error("SettleCycles must be 1 to 63");
  end

  logic       run;
  logic [1:0] sync;
  logic       rst_n;
  logic       settling;
  logic       hold;
  logic       keep;
  logic       last_bit;
  logic [6:0] sar;
  logic [6:0] trial;
  logic [6:0] sar_next;
  logic [6:0] first;
  logic [7:0] sum;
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

  // Replica power
  // rep_pd is a gate, not a flop, so the replica powers up on the release edge itself. Only one of its inputs
  // moves at any edge, so it cannot glitch.
  assign rep_pd = !rst_n || done;

  // Bit phases
  // rep_rst and rep_int are the phase state: reset (1 0), integrate (0 1), hold (0 0). Settling and done stay in
  // reset.
  assign settling = !swap && first != SettleEnd;
  assign hold     = !rep_rst && !rep_int;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rep_rst <= 1'b1;
      rep_int <= 1'b0;
    end else begin
      rep_rst <= hold || settling || done;
      rep_int <= rep_rst && !settling && !done;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe <= 1'b0;
    else        strobe <= hold;
  end

  // Search register
  // The bit under test is the lowest set bit of sar, which saves a one-hot pointer of seven flops. A search ends
  // on bit 0, and the first one hands its code to first.
  assign trial    = sar & (~sar + 7'd1);
  assign last_bit = sar[0];
  assign keep     = dec ^ swap;  // the second search sees dec inverted
  assign sar_next = (sar & ~trial) | (keep ? trial : 7'd0) | (trial >> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sar   <= 7'b1000000;
      first <= SettleStart;
      swap  <= 1'b0;
      done  <= 1'b0;
    end else if (settling) begin
      first <= first + 7'd1;
    end else if (hold) begin
      if (!last_bit) begin
        sar <= sar_next;
      end else if (!swap) begin
        first <= sar_next;
        sar   <= 7'b1000000;
        swap  <= 1'b1;
      end else begin
        sar   <= sar_next;
        done  <= 1'b1;
      end
    end
  end

  // Final code
  // code moves with both registers during calibration and is final once done rises.
  assign sum      = first + sar;
  assign code     = sum[7:3];
  assign rep_code = sar;

  // Array line decoder
  assign effective = trim_ovr ? trim_in : code;
  assign en_b      = mode != 2'b00;
  assign en_c      = mode[1];
  assign en_d      = mode == 2'b11;

  assign line = {en_d, en_c, en_b,
                 effective & {5{en_d}},
                 effective & {5{en_c}},
                 effective & {5{en_b}},
                 effective};

endmodule
