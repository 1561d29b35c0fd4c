// Self-checking bench of ottgmc_cal around a behavioural comparator
`timescale 1ns / 1ps

module tb_ottgmc_cal;

  localparam real Period = 100.0;
  localparam int DoneCycles = 58;
  localparam int ResetCases = 16;

  logic        clk = 1'b0;
  logic        en = 1'b1;
  logic        bias_ok = 1'b0;
  logic        dec = 1'b0;
  logic        trim_ovr = 1'b0;
  logic [1:0]  mode = 2'b00;
  logic [4:0]  trim_in = 5'd0;
  logic        done;
  logic [4:0]  code;
  logic        rep_pd;
  logic        rep_rst;
  logic        rep_int;
  logic        strobe;
  logic [4:0]  rep_code;
  logic [22:0] line;

  ottgmc_cal dut (
      .clk(clk), .en(en), .bias_ok(bias_ok), .dec(dec), .trim_ovr(trim_ovr), .mode(mode), .trim_in(trim_in),
      .done(done), .code(code), .rep_pd(rep_pd), .rep_rst(rep_rst), .rep_int(rep_int), .strobe(strobe),
      .rep_code(rep_code), .line(line)
  );

  always #(Period / 2) clk = ~clk;

  int  passed = 0;
  int  failed = 0;
  int  unknown_outputs = 0;
  real ideal = 16.0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // A reduction of a concatenation, because Icarus returns 1 for $isunknown of any concatenation
  function automatic bit outputs_unknown();
    return (^{done, code, rep_pd, rep_rst, rep_int, strobe, rep_code, line}) === 1'bx;
  endfunction

  // Behavioural comparator
  // The replica array is half a step smaller than the filter's, so the replica stays above the reference up
  // to half a step past the ideal filter code and the search rounds to the nearest code.
  always @(posedge strobe) dec <= #5 ($itor(rep_code) < ideal + 0.5);

  // Replica sequence monitor
  realtime    int_rise;
  realtime    int_fall;
  logic [4:0] code_at_int;
  int         strobes = 0;

  always @(posedge rep_int) begin
    int_rise    = $realtime;
    code_at_int = rep_code;
    #1 if (en && bias_ok) check(!rep_rst && !rep_pd, "replica reset or powered down while integrating");
  end

  always @(negedge rep_int) begin
    int_fall = $realtime;
    if (en && bias_ok)
      check(int_fall - int_rise > Period - 0.01 && int_fall - int_rise < Period + 0.01,
            $sformatf("rep_int lasted %0.3f ns", int_fall - int_rise));
  end

  always @(posedge strobe) if (en && bias_ok) begin
    strobes++;
    check(!rep_rst && !rep_int && !rep_pd && rep_code == code_at_int,
          $sformatf("strobe in the wrong phase (rst %b int %b pd %b code %b at integration %b)",
                    rep_rst, rep_int, rep_pd, rep_code, code_at_int));
    check($realtime - int_fall > Period / 2 - 0.01 && $realtime - int_fall < Period / 2 + 0.01,
          $sformatf("strobe %0.3f ns after the end of integration", $realtime - int_fall));
  end

  // Expected results
  function automatic int rounded(input real target);
    int value;
    value = $rtoi(target + 0.5);
    if (target < 0.0) value = 0;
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

  // Random or unknown flop contents, as at power-up
  // The gate-level netlist starts its flops unknown instead, and has no register names to reach.
  task automatic scramble(input bit unknown);
`ifndef GATE_LEVEL
    if (unknown) begin
      dut.sync = 'x; dut.state = 'x; dut.count = 'x; dut.trial = 'x; dut.sar = 'x;
      dut.rep_pd = 'x; dut.rep_rst = 'x; dut.rep_int = 'x; dut.done = 'x; dut.strobe = 'x;
    end else begin
      dut.sync = $urandom; dut.state = $urandom; dut.count = $urandom; dut.trial = $urandom; dut.sar = $urandom;
      dut.rep_pd = $urandom; dut.rep_rst = $urandom; dut.rep_int = $urandom; dut.done = $urandom;
      dut.strobe = $urandom;
    end
`endif
  endtask

  // Idle state once held in reset
  task automatic check_idle(input string when);
    check(!done && rep_pd && rep_rst && !rep_int && !strobe && code == 5'b10000 && rep_code == 5'b10000,
          $sformatf("%s: done %b pd %b rst %b int %b strobe %b code %b", when, done, rep_pd, rep_rst, rep_int,
                    strobe, code));
  endtask

  // One calibration from release to done
  task automatic calibrate(input real target, output int cycles);
    ideal   = target;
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

  task automatic check_calibration(input real target);
    int cycles;
    calibrate(target, cycles);
    check(cycles == DoneCycles, $sformatf("done after %0d cycles at ideal %0.2f", cycles, target));
    check(strobes == 5, $sformatf("%0d strobes at ideal %0.2f", strobes, target));
    check(code == rounded(target), $sformatf("code %0d at ideal %0.2f, expected %0d", code, target,
                                             rounded(target)));
  endtask

  task automatic release_reset();
    @(negedge clk);
    en = 1'b0;
    #1 check_idle("after en fell");
    @(posedge clk);
  endtask

  // Reset with random flops
  // Each case starts from scrambled flops, holds reset for two cycles, then runs a full search, and any
  // unknown output on a clock edge counts once for that case.
  task automatic reset_case(input int index, input bit unknown, input bit en_high);
    bit seen_unknown;
    int cycles;
    seen_unknown = 0;
    en      = en_high;
    bias_ok = 1'b0;
    if (index > 0) scramble(unknown);
    repeat (2) @(posedge clk);
    #1;
    if (outputs_unknown()) seen_unknown = 1;
    check_idle($sformatf("reset case %0d", index));
    ideal   = 7.3 + index;
    strobes = 0;
    #10;
    en      = 1'b1;
    bias_ok = 1'b1;
    cycles  = 0;
    while (!done && cycles < 2 * DoneCycles) begin
      @(posedge clk);
      cycles++;
      #1;
      if (outputs_unknown()) seen_unknown = 1;
    end
    check(!seen_unknown, $sformatf("unknown output in reset case %0d", index));
    if (seen_unknown) unknown_outputs++;
    check(cycles == DoneCycles && code == rounded(ideal),
          $sformatf("reset case %0d: done after %0d cycles, code %0d", index, cycles, code));
    release_reset();
  endtask

  initial begin
    int cycles;

    // Power-up with en high and the bias not yet up, flops unknown
    reset_case(0, 1'b1, 1'b1);

    for (int k = 1; k < ResetCases; k++) reset_case(k, k == 1, k % 2 == 0);

    // Codes over the whole range, rounding at 15.2 and 15.8
    check_calibration(15.2);
    release_reset();
    check_calibration(15.8);
    release_reset();
    for (int k = 0; k < 110; k++) begin
      check_calibration(-0.55 + 0.3 * k);
      release_reset();
    end

    // Code held after done
    check_calibration(21.35);
    repeat (5) begin
      dec = ~dec;
      @(posedge clk);
      #1;
    end
    check(done && code == 5'd21 && rep_pd && rep_rst && !rep_int && !strobe, "state not held after done");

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

    // Abort inside the search, by en and by bias_ok
    for (int k = 0; k < 2; k++) begin
      ideal = 3.9;
      @(posedge clk);
      #10;
      en      = 1'b1;
      bias_ok = 1'b1;
      repeat (47) @(posedge clk);
      #20;
      if (k == 0) en = 1'b0;
      else        bias_ok = 1'b0;
      #1 check_idle(k == 0 ? "en fell inside the search" : "bias_ok fell inside the search");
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
