// pucram_cal_tb: self-checking bench of the calibration controller (RTL, kit cell models)
//
// Four stand-in amplifiers with known offsets answer sa_q = 1 when their code is
// above a threshold; the answer is captured at each calibration fire (falling
// clock edge while cal = 1) and held, as the dout latch does. Amplifiers 2 and 3
// give the wrong answer on the first and the last sampled fire of every bit, so
// only a majority vote finds their thresholds.

`timescale 1ns / 1ps

module pucram_cal_tb;

  localparam real Period = 10.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] sa_q = 4'b0000;
  logic       tm_en = 1'b0;
  logic [4:0] tm_code = 5'd0;
  logic [4:0] code [4];
  logic       cal, cal_done;

  int unsigned threshold [4];
  int unsigned fires;
  int unsigned failures = 0;

  pucram_cal dut (
    .clk, .rst_n, .sa_q, .tm_en, .tm_code,
    .code0 (code[0]), .code1 (code[1]), .code2 (code[2]), .code3 (code[3]),
    .cal, .cal_done
  );

  always #(Period / 2) clk = ~clk;

  // Stand-in amplifiers and dout latches.
  always @(negedge clk) begin
    if (cal) begin
      for (int k = 0; k < 4; k++) begin
        sa_q[k] <= (code[k] > threshold[k]);
      end
      // fires: 0 settle, 1..3 sampled; amplifier 2 lies on the first, 3 on the last
      if (fires % 4 == 1) sa_q[2] <= !(code[2] > threshold[2]);
      if (fires % 4 == 3) sa_q[3] <= !(code[3] > threshold[3]);
      fires <= fires + 1;
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // Reset, release between edges, count rising edges until cal_done.
  task automatic run(input bit test_mode, input int unsigned t0, t1, t2, t3,
                     output int unsigned cycles, output int unsigned cal_cycles_high);
    threshold = '{t0, t1, t2, t3};
    tm_en = test_mode;
    fires = 0;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    for (int k = 0; k < 4; k++)
      check(code[k] === (test_mode ? tm_code : 5'd16), $sformatf("code%0d in reset", k));
    check(cal === 1'b0 && cal_done === 1'b0, "cal and cal_done low in reset");
    @(negedge clk);
    rst_n = 1'b1;
    cycles = 0;
    cal_cycles_high = 0;
    while (1) begin
      @(posedge clk);
      if (cal_done === 1'b1) break;
      cycles++;
      #1;
      if (cal === 1'b1) cal_cycles_high++;
      for (int k = 0; k < 4; k++) check(!$isunknown(code[k]), $sformatf("code%0d defined", k));
      if (cycles > 60) break;
    end
  endtask

  int unsigned cycles, high, gated_edges;
  int unsigned case_thresholds [3][4] = '{'{10, 23, 3, 28}, '{0, 31, 16, 15}, '{7, 1, 30, 19}};

  always @(posedge dut.gated_clk) gated_edges++;

  initial begin
    // Test mode.
    tm_code = 5'd9;
    run(1'b1, 0, 0, 0, 0, cycles, high);
    $display("test mode: cal_done after %0d rising edges, cal high in %0d", cycles, high);
    check(cycles == 2, "test mode cal_done after the synchroniser");
    check(high == 0, "test mode runs no calibration");
    for (int k = 0; k < 4; k++) check(code[k] === 5'd9, $sformatf("test mode code%0d", k));
    tm_code = 5'd22;
    #1;
    for (int k = 0; k < 4; k++) check(code[k] === 5'd22, $sformatf("test mode code%0d follows", k));

    // Calibration with three threshold sets.
    foreach (case_thresholds[c]) begin
      run(1'b0, case_thresholds[c][0], case_thresholds[c][1], case_thresholds[c][2],
          case_thresholds[c][3], cycles, high);
      $display("cal_cycles = %0d (cal high in %0d), codes %0d %0d %0d %0d", cycles, high,
               code[0], code[1], code[2], code[3]);
      check(cycles == 23, "cal_cycles is 23");
      check(high == 20, "cal high for 20 cycles");
      for (int k = 0; k < 4; k++)
        check(code[k] == case_thresholds[c][k], $sformatf("code%0d converges", k));
      gated_edges = 0;
      repeat (10) @(posedge clk);
      check(gated_edges == 0, "controller clock stopped after cal_done");
      for (int k = 0; k < 4; k++)
        check(code[k] == case_thresholds[c][k], $sformatf("code%0d held", k));
    end

    // Reset in the middle of a search: codes back to 16 at once.
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (9) @(posedge clk);
    #2 rst_n = 1'b0;
    #1;
    for (int k = 0; k < 4; k++) check(code[k] === 5'd16, $sformatf("code%0d reset mid-search", k));
    check(cal === 1'b0 && cal_done === 1'b0, "cal low after reset mid-search");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
