// Self-checking bench of ottgmc_cal around a behavioural replica and comparator
`timescale 1ns / 1ps

module tb_ottgmc_cal;

  localparam real Period = 100.0;
  localparam int SettleCycles = 40;
  localparam int SearchCycles = 2 * 7 * 3;
  localparam int DoneCycles = 2 + SettleCycles + SearchCycles;
  localparam real DoneLimit = 9000.0;
  localparam real BiasDelay = 300.0;
  localparam int ResetCases = 24;
  localparam logic [4:0] IdleCode = 5'd16;
  localparam logic [6:0] IdleTrial = 7'b1000000;

  logic        clk = 1'b0;
  logic        en = 1'b1;
  logic        bias_ok = 1'bx;
  logic        dec = 1'b0;
  logic        trim_ovr = 1'b0;
  logic [1:0]  mode = 2'b00;
  logic [4:0]  trim_in = 5'd0;
  logic        done;
  logic [4:0]  code;
  logic        rep_pd;
  logic        rep_rst;
  logic        rep_int;
  logic        swap;
  logic        strobe;
  logic [6:0]  rep_code;
  logic [22:0] line;

  ottgmc_cal dut (
      .clk(clk), .en(en), .bias_ok(bias_ok), .dec(dec), .trim_ovr(trim_ovr), .mode(mode), .trim_in(trim_in),
      .done(done), .code(code), .rep_pd(rep_pd), .rep_rst(rep_rst), .rep_int(rep_int), .swap(swap),
      .strobe(strobe), .rep_code(rep_code), .line(line)
  );

  // Clock with adjustable duty
  real high_time = Period / 2;

  always begin
    #(Period - high_time) clk = 1'b1;
    #(high_time) clk = 1'b0;
  end

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // A reduction of a concatenation, because Icarus returns 1 for $isunknown of any concatenation
  function automatic bit outputs_unknown();
    return (^{done, code, rep_pd, rep_rst, rep_int, swap, strobe, rep_code, line}) === 1'bx;
  endfunction

  // Behavioural replica and comparator
  // ideal is the filter code that gives the nominal edge, and offset the replica's and comparator's offset in
  // filter steps. The replica array is half a step smaller than the filter's, and its 7-bit code counts quarter
  // steps. With swap high the ramp and the comparator inputs are both reversed, so the offset changes sign and
  // dec comes out inverted.
  real ideal = 16.0;
  real offset = 0.0;

  function automatic bit replica_high(input logic [6:0] trial, input bit swapped);
    real threshold;
    threshold = ideal + 0.5 + (swapped ? -offset : offset);
    return $itor(trial) / 4.0 < threshold;
  endfunction

  function automatic logic [6:0] search(input bit swapped);
    logic [6:0] result;
    result = '0;
    for (int b = 6; b >= 0; b--)
      if (replica_high(result | (7'd1 << b), swapped)) result |= 7'd1 << b;
    return result;
  endfunction

  // Decisions as the logic sees them, one a strobe
  logic [6:0] trials[2 * 7];
  bit         kept[2 * 7];
  bit         swapped[2 * 7];
  int         strobes = 0;

  always @(posedge strobe) begin
    if (strobes < 2 * 7) begin
      trials[strobes]  = rep_code;
      swapped[strobes] = swap;
      kept[strobes]    = replica_high(rep_code, swap);
    end
    strobes++;
    dec <= #5 replica_high(rep_code, swap) ^ swap;
  end

  // Replica sequence monitor
  realtime    int_rise;
  realtime    int_fall;
  realtime    code_change = 0;
  realtime    swap_change = 0;
  logic [6:0] code_at_int;
  logic       swap_at_int;

  always @(rep_code) code_change = $realtime;
  always @(swap) swap_change = $realtime;

  always @(posedge rep_int) begin
    int_rise    = $realtime;
    code_at_int = rep_code;
    swap_at_int = swap;
    #1 if (en && bias_ok) begin
      check(!rep_rst && !rep_pd, "replica reset or powered down while integrating");
      check(code_change < int_rise - Period + 1.0 && swap_change < int_rise - Period + 1.0,
            "rep_code or swap changed during the reset cycle");
    end
  end

  always @(negedge rep_int) begin
    int_fall = $realtime;
    if (en && bias_ok)
      check(int_fall - int_rise > Period - 0.01 && int_fall - int_rise < Period + 0.01,
            $sformatf("rep_int lasted %0.3f ns", int_fall - int_rise));
  end

  always @(posedge strobe) if (en && bias_ok) begin
    check(!rep_rst && !rep_int && !rep_pd && rep_code == code_at_int && swap == swap_at_int,
          $sformatf("strobe in the wrong phase (rst %b int %b pd %b code %b at integration %b)",
                    rep_rst, rep_int, rep_pd, rep_code, code_at_int));
    check($realtime - int_fall > high_time - 0.01 && $realtime - int_fall < high_time + 0.01,
          $sformatf("strobe %0.3f ns after the end of integration", $realtime - int_fall));
  end

  // Unknown outputs, sampled every nanosecond while watching
  bit watching = 0;
  bit seen_unknown = 0;

  always #1 if (watching && outputs_unknown()) seen_unknown = 1;

  // Expected results
  // A tie rounds down, because the comparator keeps a bit only while the replica is strictly above the reference.
  function automatic int rounded(input real target);
    int value;
    value = $rtoi($ceil(target - 0.5));
    if (value < 0) value = 0;
    if (value > 31) value = 31;
    return value;
  endfunction

  function automatic logic [22:0] expected_lines(input logic [1:0] m, input logic [4:0] c);
    logic [3:0] groups;
    logic [22:0] result;
    case (m)
      2'b00:   groups = 4'b0001;
      2'b01:   groups = 4'b0011;
      2'b10:   groups = 4'b0111;
      default: groups = 4'b1111;
    endcase
    result = '0;
    for (int g = 0; g < 4; g++) if (groups[g]) result[5 * g +: 5] = c;
    result[22:20] = groups[3:1];
    return result;
  endfunction

  // Random or unknown flop contents
  // The synchroniser is left released, because in RTL a flop whose reset is already low misses the reset edge.
  // The gate-level netlist has no register names to reach, so there the reset cases start from a search
  // stopped at a random cycle instead.
  task automatic scramble(input bit unknown);
`ifndef GATE_LEVEL
    if (unknown) begin
      dut.sync = 'x; dut.sar = 'x; dut.first = 'x; dut.swap = 'x; dut.done = 'x;
      dut.rep_rst = 'x; dut.rep_int = 'x; dut.strobe = 'x;
    end else begin
      dut.sync = 2'b11; dut.sar = $urandom; dut.first = $urandom; dut.swap = $urandom; dut.done = $urandom;
      dut.rep_rst = $urandom; dut.rep_int = $urandom; dut.strobe = $urandom;
    end
`endif
  endtask

  // Idle state while held in reset
  task automatic check_idle(input string when);
    check(!done && rep_pd && rep_rst && !rep_int && !swap && !strobe && code == IdleCode &&
          rep_code == IdleTrial,
          $sformatf("%s: done %b pd %b rst %b int %b swap %b strobe %b code %b rep_code %b", when, done, rep_pd,
                    rep_rst, rep_int, swap, strobe, code, rep_code));
  endtask

  task automatic wait_done(input int limit);
    int cycles;
    cycles = 0;
    while (done !== 1'b1 && cycles < limit) begin
      @(posedge clk);
      cycles++;
      #1;
    end
  endtask

  // One calibration from release to done
  task automatic calibrate(output int cycles);
    strobes = 0;
    @(posedge clk);
    #10;
    en      = 1'b1;
    bias_ok = 1'b1;
    cycles  = 0;
    while (!done && cycles < 2 * DoneCycles) begin
      @(posedge clk);
      cycles++;
      #1;
    end
  endtask

  // Sequence and result against the reference search
  task automatic check_searches(input string what);
    logic [6:0] first_ref;
    logic [6:0] second_ref;
    logic [6:0] first_seen;
    logic [6:0] second_seen;
    bit         order_ok;
    first_ref   = search(1'b0);
    second_ref  = search(1'b1);
    first_seen  = {trials[6][6:1], kept[6]};
    second_seen = {trials[13][6:1], kept[13]};
    order_ok = 1;
    for (int k = 0; k < 2 * 7; k++) begin
      int b;
      b = 6 - k % 7;
      order_ok &= swapped[k] == (k >= 7) && trials[k][b] === 1'b1 && (trials[k] & ((7'd1 << b) - 7'd1)) == 0;
    end
    check(strobes == 2 * 7 && order_ok, $sformatf("%s: %0d strobes, swap or trial bit out of order", what,
                                                   strobes));
    check(first_seen == first_ref && second_seen == second_ref,
          $sformatf("%s: searches gave %0d and %0d, expected %0d and %0d", what, first_seen, second_seen,
                    first_ref, second_ref));
    check(code == 5'(({1'b0, first_ref} + second_ref) >> 3),
          $sformatf("%s: code %0d from searches %0d and %0d", what, code, first_ref, second_ref));
  endtask

  task automatic check_calibration(input real target, input real shift = 0.0);
    int    cycles;
    string what;
    ideal  = target;
    offset = shift;
    what   = $sformatf("ideal %0.3f offset %0.2f", target, shift);
    calibrate(cycles);
    check(cycles == DoneCycles, $sformatf("%s: done after %0d cycles", what, cycles));
    check_searches(what);
    check(code == rounded(target), $sformatf("%s: code %0d, expected %0d", what, code, rounded(target)));
  endtask

  task automatic release_reset();
    @(negedge clk);
    en = 1'b0;
    #1 check_idle("after en fell");
    @(posedge clk);
  endtask

  // Reset with random flops
  // Each case stops a search at a random cycle, scrambles the flops, drops en or bias_ok and then runs a whole
  // calibration. Any unknown output from 1 ns after the reset edge to done counts once for that case.
  task automatic reset_case(input int index, input bit unknown, input bit by_bias);
    int cycles;
    int stop;
    stop = $urandom_range(DoneCycles + 5, 0);
    @(posedge clk);
    #10;
    en      = 1'b1;
    bias_ok = 1'b1;
    repeat (stop) @(posedge clk);
    #($urandom_range(90, 5));
    scramble(unknown);
    if (by_bias) bias_ok = 1'b0;
    else         en = 1'b0;
    seen_unknown = 0;
    #1;
    watching = 1;
    if (outputs_unknown()) seen_unknown = 1;
    check_idle($sformatf("reset case %0d, 1 ns after the reset edge", index));
    repeat (2) @(posedge clk);
    #1 check_idle($sformatf("reset case %0d, two cycles into reset", index));
    ideal   = 7.3 + index;
    offset  = 0.0;
    calibrate(cycles);
    watching = 0;
    check(!seen_unknown, $sformatf("unknown output in reset case %0d", index));
    if (seen_unknown) unknown_outputs++;
    check(cycles == DoneCycles && code == rounded(ideal),
          $sformatf("reset case %0d: done after %0d cycles, code %0d", index, cycles, code));
    release_reset();
  endtask

  initial begin
    real en_time;

    // Power-up with en high and flops random, and bias_ok unknown until the supply is up
    scramble(1'b0);
    #0.1 bias_ok = 1'b0;
    #1;
    watching = 1;
    if (outputs_unknown()) seen_unknown = 1;
    check_idle("power-up with en high");
    #(BiasDelay);
    ideal   = 11.6;
    offset  = 0.0;
    strobes = 0;
    bias_ok = 1'b1;
    wait_done(2 * DoneCycles);
    watching = 0;
    check(!seen_unknown, "unknown output at power-up");
    if (seen_unknown) unknown_outputs++;
    check($realtime < DoneLimit, $sformatf("done %0.1f ns after power-up", $realtime));
    check_searches("power-up");
    release_reset();

    for (int k = 1; k < ResetCases; k++) reset_case(k, k % 3 == 1, k % 2 == 0);

    // Rounding at 15.2 and 15.8
    check_calibration(15.2);
    release_reset();
    check_calibration(15.8);
    release_reset();

    // Codes over the whole range
    for (int k = 0; k < 110; k++) begin
      check_calibration(-0.55 + 0.3 * k);
      release_reset();
    end

    // Quarter steps, and k +- 1/8, where rounding the mean instead of truncating it shows
    for (int k = 0; k < 3; k++) begin
      int base;
      base = k == 0 ? 3 : k == 1 ? 16 : 30;
      for (int q = -1; q <= 4; q++) begin
        check_calibration(base + (q < 0 ? -0.125 : q == 4 ? 0.125 : 0.25 * q));
        release_reset();
      end
    end

    // Replica offset
    // Within a quarter step of a whole code the final code ignores any offset that keeps both searches in range.
    for (int k = 0; k < 3; k++) begin
      int base;
      base = k == 0 ? 5 : k == 1 ? 16 : 27;
      for (int s = 0; s < 6; s++) begin
        real shift;
        shift = s == 0 ? -2.6 : s == 1 ? -1.13 : s == 2 ? -0.37 : s == 3 ? 0.37 : s == 4 ? 1.13 : 2.6;
        for (int d = -1; d <= 1; d++) begin
          logic [6:0] first_ref;
          logic [6:0] second_ref;
          check_calibration(base + 0.2 * d, shift);
          first_ref  = search(1'b0);
          second_ref = search(1'b1);
          check($itor(first_ref) - $itor(second_ref) > 8.0 * shift - 1.0 &&
                $itor(first_ref) - $itor(second_ref) < 8.0 * shift + 1.0,
                $sformatf("searches %0d and %0d do not differ by an offset of %0.2f steps", first_ref,
                          second_ref, shift));
          release_reset();
        end
      end
    end
    offset = 0.0;

    // Clock duty at 40 and 60%
    for (int k = 0; k < 2; k++) begin
      high_time = k == 0 ? 0.4 * Period : 0.6 * Period;
      @(posedge clk);
      check_calibration(9.4 + 4.1 * k, 0.8 - 1.6 * k);
      release_reset();
    end
    high_time = Period / 2;
    @(posedge clk);

    // done within its limit of en, with the bias ready 0.3 us after en
    bias_ok = 1'b0;
    for (int k = 0; k < 3; k++) begin
      @(posedge clk);
      #(k == 0 ? 1 : k == 1 ? 50 : 99);
      ideal   = 20.0;
      strobes = 0;
      en_time = $realtime;
      en      = 1'b1;
      #(BiasDelay) bias_ok = 1'b1;
      wait_done(2 * DoneCycles);
      check($realtime - en_time < DoneLimit, $sformatf("done %0.1f ns after en", $realtime - en_time));
      release_reset();
      bias_ok = 1'b0;
    end
    bias_ok = 1'b1;

    // Code held after done
    check_calibration(21.35);
    repeat (5) begin
      dec = ~dec;
      @(posedge clk);
      #1;
    end
    check(done && code == 5'd21 && rep_pd && rep_rst && !rep_int && !strobe && swap,
          "state not held after done");

    // Line decoding from the search result
    for (int m = 0; m < 4; m++) begin
      mode = m;
      #1 check(line == expected_lines(mode, 5'd21), $sformatf("mode %0d lines %b from the code", m, line));
    end

    // Line decoding with trim_ovr
    trim_ovr = 1'b1;
    for (int m = 0; m < 4; m++) begin
      for (int c = 0; c < 32; c++) begin
        mode    = m;
        trim_in = c;
        #1 check(line == expected_lines(mode, trim_in) && code == 5'd21,
                 $sformatf("mode %0d trim_in %0d lines %b", m, c, line));
      end
    end
    trim_ovr = 1'b0;
    mode     = 2'b00;
    #1 check(line == expected_lines(2'b00, 5'd21), "lines did not return to the code after trim_ovr");

    // Abort after done
    en = 1'b0;
    #1 check_idle("en fell after done");
    @(posedge clk);

    // Abort inside each search, by en and by bias_ok
    for (int k = 0; k < 4; k++) begin
      ideal = 3.9;
      @(posedge clk);
      #10;
      en      = 1'b1;
      bias_ok = 1'b1;
      repeat (k < 2 ? 50 : 71) @(posedge clk);
      #20;
      if (k % 2 == 0) en = 1'b0;
      else            bias_ok = 1'b0;
      #1 check_idle($sformatf("%s fell inside search %0d", k % 2 == 0 ? "en" : "bias_ok", k / 2 + 1));
      repeat (3) @(posedge clk);
      #1 check_idle("held after abort");
      bias_ok = 1'b1;
      en      = 1'b0;
      check_calibration(26.1);
      release_reset();
    end

    // en pulse shorter than the synchroniser
    @(posedge clk);
    #10;
    en = 1'b1;
    #(Period);
    en = 1'b0;
    repeat (3) @(posedge clk);
    #1 check_idle("after a one-cycle en pulse");

    $display("failures = %0d", failed);
    $display("checks = %0d", passed + failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic bench failed");
    $finish(0);
  end

endmodule
