// pucram_cal: sense amplifier offset calibration, successive approximation
//
// Reset: rst_n low resets every flop asynchronously; its release passes two
// synchroniser flops. Search: the four 5-bit trim codes start at 16 (no trim,
// bit 4 already on trial) and are searched in parallel, MSB first. Each bit
// takes four cycles: one settle cycle after its trial bit is set, then three
// fires, sampled on sa_q at the next rising edges; the trial bit is kept when
// the majority of the three samples is 0 (offset still positive). Then the
// codes are held and cal_done rises; one dlclkp stops the controller's clock.
// Test mode (tm_en = 1, static while rst_n is released): every code is tm_code,
// no search runs (cal stays 0), cal_done rises after the synchroniser.
//
// Timing (rising edges counted from the release of rst_n):
//   edges 1, 2     synchroniser
//   cycles 3..22   search: cal = 1 during their high phase, 5 bits x 4 cycles
//   edge 23        last decision, on the fire of cycle 22
//   cycle 23       idle; cal_done rises at its falling edge
// cal and cal_done change on the falling clock edge, so the cycle timing block
// sees them settled before the next rising edge (they gate its clocked outputs).

module pucram_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] sa_q,
  input  logic       tm_en,
  input  logic [4:0] tm_code,
  output logic [4:0] code0,
  output logic [4:0] code1,
  output logic [4:0] code2,
  output logic [4:0] code3,
  output logic       cal,
  output logic       cal_done
);

  localparam int unsigned Bits         = 5;
  localparam int unsigned CyclesPerBit = 4;  // 1 settle + 3 fires
  localparam int unsigned LastStep     = Bits * CyclesPerBit;  // 20
  localparam logic [4:0]  CodeReset    = 5'd16;

  logic       gated_clk;
  logic       clock_enable;
  logic [1:0] sync;
  logic       run_n;          // synchronised reset, low while in reset
  logic [4:0] step;           // rising edges since the search began
  logic [4:0] trial;          // one-hot trial bit
  logic       searching;
  logic       search_done;
  logic [3:0] vote1, vote2;   // first two samples of each amplifier
  logic [4:0] code [4];
  logic [3:0] majority;

  // Clock gate: stops the controller once cal_done is high.
  assign clock_enable = ~cal_done;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (clock_enable),
    .GCLK (gated_clk)
  );

  // Reset synchroniser.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end
  assign run_n = sync[1];

  assign searching = ~tm_en & ~search_done;

  // Sample phase within a bit: step 4j+1 ignores the settle fire,
  // 4j+2 and 4j+3 store the first two votes, 4j+4 decides on the third.
  always_ff @(posedge gated_clk or negedge run_n) begin
    if (!run_n) begin
      step        <= '0;
      trial       <= 5'b10000;
      search_done <= 1'b0;
      vote1       <= '0;
      vote2       <= '0;
      for (int k = 0; k < 4; k++) code[k] <= CodeReset;
    end else if (searching) begin
      step <= step + 5'd1;
      case (step[1:0])
        2'd2: vote1 <= sa_q;
        2'd3: vote2 <= sa_q;
        2'd0: if (step != 5'd0) begin
          for (int k = 0; k < 4; k++)
            code[k] <= (code[k] & ~(trial & {Bits{majority[k]}})) | (trial >> 1);
          trial <= trial >> 1;
          if (step == LastStep[4:0]) search_done <= 1'b1;
        end
        default: ;
      endcase
    end
  end

  assign majority = (vote1 & vote2) | (vote1 & sa_q) | (vote2 & sa_q);

  // Outputs retimed to the falling edge.
  always_ff @(negedge gated_clk or negedge run_n) begin
    if (!run_n) begin
      cal      <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      cal      <= searching & (step != LastStep[4:0]);  // ends after the fire of cycle 22
      cal_done <= tm_en | search_done;
    end
  end

  assign code0 = tm_en ? tm_code : code[0];
  assign code1 = tm_en ? tm_code : code[1];
  assign code2 = tm_en ? tm_code : code[2];
  assign code3 = tm_en ? tm_code : code[3];

endmodule
