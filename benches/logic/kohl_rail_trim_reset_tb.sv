// kohl_rail_trim_reset_tb: unknown outputs of the search logic after reset
`timescale 1ns / 1ps

module kohl_rail_trim_reset_tb;

  localparam real PERIOD = 10000.0;  // ns, 100 kHz

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       CMP = 1'b0;
  wire  [6:0] CODE;
  wire        TRIM, PRESET, COMPARE, DONE, SAT;

  kohl_rail_trim dut (
      .CLK(CLK), .RST_N(RST_N), .CMP(CMP), .CODE(CODE), .TRIM(TRIM), .PRESET(PRESET),
      .COMPARE(COMPARE), .DONE(DONE), .SAT(SAT)
  );

  always #(PERIOD / 2.0) CLK = ~CLK;

  // alternate the decisions, sampled on CLK rising as the decision flip-flop does
  always @(posedge CLK) CMP <= ~CMP;

  wire [11:0] outputs = {CODE, TRIM, PRESET, COMPARE, DONE, SAT};
  string names[12] = '{"CODE[6]", "CODE[5]", "CODE[4]", "CODE[3]", "CODE[2]", "CODE[1]",
                       "CODE[0]", "TRIM", "PRESET", "COMPARE", "DONE", "SAT"};
  bit [11:0] unknown = '0;
  int samples = 0;

  // flag every output bit that is x or z; each is printed the first time only
  task automatic check(string when);
    samples++;
    for (int index = 0; index < 12; index++) begin
      if (outputs[11-index] !== 1'b0 && outputs[11-index] !== 1'b1 && !unknown[11-index]) begin
        unknown[11-index] = 1'b1;
        $display("UNKNOWN %s is %b %s, CLK %b, at %0.3f us", names[index], outputs[11-index],
                 when, CLK, $realtime / 1000.0);
      end
    end
  endtask

  initial begin
    // pull RST_N low from its unknown start, then sample with CLK low and high
    #100 RST_N = 1'b0;
    $display("RST_N low: sampling the outputs with CLK low and high");
    #(PERIOD / 4.0 - 100.0);
    repeat (4) begin
      check("with RST_N low");
      if (samples < 4) #(PERIOD / 2.0);
    end

    // release the reset early in the next low half and follow the search into its hold
    #(PERIOD / 4.0 + 100.0) RST_N = 1'b1;
    $display("RST_N high: sampling through the search and the hold");
    #(PERIOD / 4.0 - 100.0);
    repeat (24) begin
      check("after RST_N rose");
      #(PERIOD / 2.0);
    end

    $display("end of the run: CODE %b DONE %b SAT %b", CODE, DONE, SAT);
    $display("%0d samples of 12 outputs", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
