// pucram_cal_reset_tb: reset test of the calibration controller (RTL, kit cell models, Icarus)
//
// From the moment rst_n is first asserted, every output bit of pucram_cal (code0 to code3, cal,
// cal_done: 22 bits) is checked every 50 ps for an unknown or floating value (X or Z), through
// four scenarios run one after the other on one instance:
//   power-up     every input X from time 0; rst_n falls while clk is still X, clk starts in
//                reset; sa_q toggles from 7 ns before the release and goes X again after
//                cal_done
//   mid-search   reset asserted 3.3 ns after the ninth rising edge from a release (the search's
//                seventh cycle), clk and sa_q going X at the same instant; then a full calibration
//   test mode    tm_en = 1, tm_code toggling, sa_q X throughout, through reset and after
//   toggling     tm_en, tm_code and sa_q toggling, rst_n pulsing at random widths and phases
//                (30 edges, 0.5 to 15 ns apart), then a release and 40 cycles with tm_en
//                still toggling
// Every input is unknown wherever the controller does not read it and toggles elsewhere. Three
// are known by definition where they are read: tm_en (it selects the codes' source, so an X on
// it makes them unknown), tm_code in test mode (the codes are tm_code) and sa_q during a search
// (the votes are sa_q). Inputs toggle asynchronously to clk (sa_q every 1.3 ns, tm_code every
// 1.7 ns, tm_en every 6.1 ns) from a fixed-seed generator.
//
// Prints each unknown output bit once per scenario as a FAIL line, the checks made, and
// reset_unknowns = N: the number of output bits found unknown at any check (0 passes).

`timescale 1ns / 1ps

module pucram_cal_reset_tb;

  localparam real Period = 10.0;
  localparam real Strobe = 0.05;
  localparam int  Outputs = 22;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic [3:0] sa_q = 4'bxxxx;
  logic       tm_en = 1'bx;
  logic [4:0] tm_code = 5'bxxxxx;
  // wires, so an output left undriven reads as Z
  wire  [4:0] code0, code1, code2, code3;
  wire        cal, cal_done;

  pucram_cal dut (
    .clk, .rst_n, .sa_q, .tm_en, .tm_code,
    .code0, .code1, .code2, .code3, .cal, .cal_done
  );

  wire [Outputs-1:0] outs = {cal_done, cal, code3, code2, code1, code0};

  function automatic string output_name(input int bit_index);
    if (bit_index < 20) return $sformatf("code%0d[%0d]", bit_index / 5, bit_index % 5);
    return bit_index == 20 ? "cal" : "cal_done";
  endfunction

  // Fixed-seed generator (xorshift32).
  int unsigned state = 32'h2545_f491;
  function automatic int unsigned draw();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  // Input drivers. Modes: 0 unknown, 1 toggling; tm_en: 0 or 1 held, 2 toggling.
  bit clk_run = 1'b0;
  bit sa_toggle = 1'b0;
  bit code_toggle = 1'b0;
  int tm_mode = -1;  // -1 unknown

  always #(Period / 2) clk = clk_run ? (clk === 1'b1 ? 1'b0 : 1'b1) : 1'bx;
  always #1.3 sa_q = sa_toggle ? 4'(draw()) : 4'bxxxx;
  always #1.7 tm_code = code_toggle ? 5'(draw()) : 5'bxxxxx;
  always #6.1 tm_en = tm_mode == 2 ? 1'(draw()) : tm_mode == 1 ? 1'b1 : tm_mode == 0 ? 1'b0 : 1'bx;

  // Checker.
  bit                checking = 1'b0;
  string             scenario = "";
  int unsigned       checks = 0;
  bit [Outputs-1:0]  unknown_here = '0;
  bit [Outputs-1:0]  unknown_any = '0;

  always #Strobe if (checking) begin
    checks++;
    for (int i = 0; i < Outputs; i++) begin
      if ($isunknown(outs[i])) begin
        if (!unknown_here[i])
          $display("FAIL at %0t ps, %s: %s is %b", $time, scenario, output_name(i), outs[i]);
        unknown_here[i] = 1'b1;
        unknown_any[i] = 1'b1;
      end
    end
  end

  task automatic begin_scenario(input string name);
    scenario = name;
    unknown_here = '0;
  endtask

  task automatic end_scenario();
    $display("scenario %s: %0d unknown output bits; at its end cal_done = %b, cal = %b, codes %0d %0d %0d %0d",
             scenario, $countones(unknown_here), cal_done, cal, code0, code1, code2, code3);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  initial begin
    // Power-up: every input X; the mode pin is driven as rst_n falls, clk still X.
    begin_scenario("power-up");
    #5;
    rst_n = 1'b0;
    tm_mode = 0;
    tm_en = 1'b0;
    #1 checking = 1'b1;
    #19 clk_run = 1'b1;
    cycles(5);
    sa_toggle = 1'b1;
    @(negedge clk) #2 rst_n = 1'b1;
    cycles(40);
    sa_toggle = 1'b0;
    cycles(10);
    end_scenario();

    // Reset 3.3 ns after the ninth rising edge from the release, clk and sa_q going X with it.
    begin_scenario("mid-search");
    sa_toggle = 1'b1;
    #3.3 rst_n = 1'b0;
    cycles(3);
    @(negedge clk) #2 rst_n = 1'b1;
    cycles(9);
    #3.3;
    rst_n = 1'b0;
    clk_run = 1'b0;
    sa_toggle = 1'b0;
    #15 clk_run = 1'b1;
    cycles(3);
    sa_toggle = 1'b1;
    @(negedge clk) #2 rst_n = 1'b1;
    cycles(35);
    end_scenario();

    // Test mode: codes follow tm_code, sa_q unknown throughout.
    begin_scenario("test mode");
    sa_toggle = 1'b0;
    code_toggle = 1'b1;
    #2.2 rst_n = 1'b0;
    tm_mode = 1;
    tm_en = 1'b1;
    cycles(3);
    @(negedge clk) #2 rst_n = 1'b1;
    cycles(30);
    end_scenario();

    // Everything toggling; rst_n takes 30 edges 0.5 to 15 ns apart at random, ending low.
    begin_scenario("toggling");
    sa_toggle = 1'b1;
    tm_mode = 2;
    rst_n = 1'b0;
    repeat (30) begin
      #(0.5 + (draw() % 146) / 10.0);
      rst_n = ~rst_n;
    end
    rst_n = 1'b1;
    cycles(40);
    end_scenario();

    checking = 1'b0;
    $display("reset test: %0d checks, every %0.2f ns from the first reset", checks, Strobe);
    $display("reset_unknowns = %0d", $countones(unknown_any));
    $finish;
  end

endmodule
