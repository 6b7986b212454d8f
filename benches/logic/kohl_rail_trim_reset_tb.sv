// kohl_rail_trim_reset_tb: unknown outputs of the search logic after reset
`timescale 1ns / 1ps

module kohl_rail_trim_reset_tb;

  localparam real PERIOD = 10000.0;  // ns, 100 kHz
  localparam int  OUTPUTS = 38;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       CMP = 1'b0;
  logic       FULL = 1'b1;
  wire  [6:0] CODEN, CODEP, CODEM;
  wire  [7:0] CODEU;
  wire        HN, HP, TRIM, PRESET, COMPARE, TAPH, TAPL, DONE, SAT;

  kohl_rail_trim dut (
      .CLK(CLK), .RST_N(RST_N), .CMP(CMP), .FULL(FULL), .CODEN(CODEN), .CODEP(CODEP),
      .CODEM(CODEM), .CODEU(CODEU), .HN(HN), .HP(HP), .TRIM(TRIM), .PRESET(PRESET),
      .COMPARE(COMPARE), .TAPH(TAPH), .TAPL(TAPL), .DONE(DONE), .SAT(SAT)
  );

  always #(PERIOD / 2.0) CLK = ~CLK;

  // alternate the decisions, sampled on CLK rising as the decision flip-flop does
  always @(posedge CLK) CMP <= ~CMP;

  wire [OUTPUTS-1:0] outputs = {CODEN, CODEP, CODEM, CODEU, HN, HP, TRIM, PRESET, COMPARE, TAPH,
                                TAPL, DONE, SAT};
  bit [OUTPUTS-1:0] unknown = '0;
  int samples = 0;

  // name an output bit, most significant first as in outputs
  function automatic string name_of(int index);
    string lines[9] = '{"HN", "HP", "TRIM", "PRESET", "COMPARE", "TAPH", "TAPL", "DONE", "SAT"};
    if (index < 7) return $sformatf("CODEN[%0d]", 6 - index);
    if (index < 14) return $sformatf("CODEP[%0d]", 13 - index);
    if (index < 21) return $sformatf("CODEM[%0d]", 20 - index);
    if (index < 29) return $sformatf("CODEU[%0d]", 28 - index);
    return lines[index-29];
  endfunction

  // flag every output bit that is x or z; each is printed the first time only
  task automatic check(string when);
    samples++;
    for (int index = 0; index < OUTPUTS; index++) begin
      if (outputs[OUTPUTS-1-index] !== 1'b0 && outputs[OUTPUTS-1-index] !== 1'b1 &&
          !unknown[OUTPUTS-1-index]) begin
        unknown[OUTPUTS-1-index] = 1'b1;
        $display("UNKNOWN %s is %b %s, CLK %b, at %0.3f us", name_of(index),
                 outputs[OUTPUTS-1-index], when, CLK, $realtime / 1000.0);
      end
    end
  endtask

  initial begin
    // pull RST_N low from its unknown start, then sample with CLK low and high
    #100 RST_N = 1'b0;
    $display("RST_N low, FULL high: sampling the outputs with CLK low and high");
    #(PERIOD / 4.0 - 100.0);
    repeat (4) begin
      check("with RST_N low");
      if (samples < 4) #(PERIOD / 2.0);
    end

    // release the reset early in the next low half and follow the three searches into the hold
    #(PERIOD / 4.0 + 100.0) RST_N = 1'b1;
    $display("RST_N high: sampling through the FULL searches and the hold");
    #(PERIOD / 4.0 - 100.0);
    repeat (54) begin
      check("after RST_N rose, FULL high");
      #(PERIOD / 2.0);
    end
    $display("in the hold: CODEN %b CODEP %b CODEM %b CODEU %b DONE %b SAT %b", CODEN, CODEP,
             CODEM, CODEU, DONE, SAT);

    // reset from the hold with FULL low, then follow the single search
    RST_N = 1'b0;
    FULL = 1'b0;
    $display("RST_N low, FULL low: sampling in reset and through the search and the hold");
    repeat (2) begin
      #(PERIOD / 2.0);
      check("with RST_N low again");
    end
    RST_N = 1'b1;
    repeat (22) begin
      #(PERIOD / 2.0);
      check("after RST_N rose, FULL low");
    end

    $display("end of the run: CODEN %b CODEP %b CODEM %b CODEU %b DONE %b SAT %b", CODEN, CODEP,
             CODEM, CODEU, DONE, SAT);
    $display("%0d samples of %0d outputs", samples, OUTPUTS);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
