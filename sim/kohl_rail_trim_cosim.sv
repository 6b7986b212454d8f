// kohl_rail_trim_cosim: the search logic as ngspice's d_cosim runs it
`timescale 1ns / 1ns

module kohl_rail_trim_cosim (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    input  logic       FULL,
    output logic [6:0] CODEN,
    output logic [6:0] CODEP,
    output logic [6:0] CODEM,
    output logic [7:0] CODEU,
    output logic       HN,
    output logic       HP,
    output logic       TRIM,
    output logic       PRESET,
    output logic       COMPARE,
    output logic       TAPH,
    output logic       TAPL,
    output logic       DONE,
    output logic       SAT
);

  // hold the reset high until time 0 has begun
  // d_cosim sets the inputs before the processes start, so a reset that is already low at time 0
  // makes no falling edge; this pulse gives the registers one, as the level does in silicon.
  logic start = 1'b1;
  initial #0 start = 1'b0;

  kohl_rail_trim search (
      .CLK(CLK), .RST_N(RST_N | start), .CMP(CMP), .FULL(FULL), .CODEN(CODEN), .CODEP(CODEP),
      .CODEM(CODEM), .CODEU(CODEU), .HN(HN), .HP(HP), .TRIM(TRIM), .PRESET(PRESET),
      .COMPARE(COMPARE), .TAPH(TAPH), .TAPL(TAPL), .DONE(DONE), .SAT(SAT)
  );

endmodule
