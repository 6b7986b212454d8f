// kohl_rail_trim: successive-approximation search of the 7-bit offset-trim code
`timescale 1ns / 1ns

module kohl_rail_trim (
    input  logic       CLK,      // 100 kHz bench clock
    input  logic       RST_N,    // asynchronous reset, active low; its rise starts the search
    input  logic       CMP,      // decision of the last compare: 1 = code too high
    output logic [6:0] CODE,     // trim code, 64 in reset
    output logic       TRIM,     // search running (entry and decisions)
    output logic       PRESET,   // follower mode: amplifier and decision inverter settle
    output logic       COMPARE,  // loop open: the amplifier integrates its residual offset
    output logic       DONE,     // search over, code held
    output logic       SAT       // the search ended at code 0 or 127
);

  // State register, Gray-coded: each step flips one bit, so no decoded output glitches on a
  // state change, and TRIM is state[0].
  localparam logic [1:0] IDLE = 2'b00, ENTRY = 2'b01, DECIDE = 2'b11, HOLD = 2'b10;

  logic [1:0] state;
  logic [2:0] ptr;       // bit under trial
  logic       last_cmp;  // the compare of bit 0 is over (set on the CLK rise before e8)

  logic [6:0] trial, kept;
  assign trial = 7'd1 << ptr;
  assign kept  = CMP ? (CODE & ~trial) : CODE;

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state <= IDLE;
      ptr   <= 3'd6;
      CODE  <= 7'd64;
      SAT   <= 1'b0;
    end else begin
      case (state)
        IDLE:  state <= ENTRY;   // e0
        ENTRY: state <= DECIDE;  // e1: bit 6 on trial (code 64, ptr 6 since reset)
        DECIDE: begin            // e2..e8
          if (ptr == 3'd0) begin
            CODE  <= kept;
            SAT   <= (kept == 7'd0) || (kept == 7'd127);
            state <= HOLD;
          end else begin
            CODE <= kept | (trial >> 1);
            ptr  <= ptr - 3'd1;
          end
        end
        default: ;               // HOLD: code held until RST_N falls
      endcase
    end
  end

  // COMPARE = ~CLK in decision states would open a compare for the clock-to-output time of the
  // state register at e8; last_cmp, set half a period earlier, keeps it shut.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) last_cmp <= 1'b0;
    else        last_cmp <= (state == DECIDE) && (ptr == 3'd0);
  end

  assign TRIM    = state[0];
  assign DONE    = (state == HOLD);
  assign PRESET  = (state == ENTRY) || ((state == DECIDE) && CLK);
  assign COMPARE = (state == DECIDE) && !CLK && !last_cmp;

endmodule
