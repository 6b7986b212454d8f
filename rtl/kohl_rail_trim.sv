// kohl_rail_trim: successive-approximation searches of the offset-trim codes
`timescale 1ns / 1ns

module kohl_rail_trim (
    input  logic       CLK,      // 100 kHz bench clock
    input  logic       RST_N,    // asynchronous reset, active low; its rise starts the search
    input  logic       CMP,      // decision of the last compare: 1 = code too high
    input  logic       FULL,     // read at e0: 1 = three searches (DN, DP, DM), 0 = DM alone
    output logic [6:0] CODEN,    // DN code, NMOS pair alone; 64 in reset
    output logic [6:0] CODEP,    // DP code, PMOS pair alone; 64 in reset
    output logic [6:0] CODEM,    // DM code, both pairs; 64 in reset
    output logic       TRIM,     // search running (entries and decisions)
    output logic       PRESET,   // follower mode: amplifier and decision inverter settle
    output logic       COMPARE,  // loop open: the amplifier integrates its residual offset
    output logic       DUMPN,    // DN's half step dumped: compare of the DN search
    output logic       DUMPP,    // DP's half step dumped: compare of the DP search
    output logic       DUMPM,    // DM's half step dumped: compare of the DM search
    output logic       TAPH,     // inputs at the high tap: the DN search
    output logic       TAPL,     // inputs at the low tap: the DP search
    output logic       DONE,     // searches over, codes held
    output logic       SAT       // a code ended at 0 or 127
);

  // State register, Gray-coded: each step flips one bit, so no decoded output glitches on a
  // state change, and TRIM is state[0]. ENTRY and DECIDE repeat once a search.
  localparam logic [1:0] IDLE = 2'b00, ENTRY = 2'b01, DECIDE = 2'b11, HOLD = 2'b10;

  logic [1:0] state;
  logic [2:0] ptr;       // bit under trial
  logic       last_cmp;  // the compare of bit 0 is over (set on the CLK rise before its end)
  logic       chain;     // and another search follows, so PRESET runs on into its entry
  logic       middle;    // inputs at VDD/2: the DM search

  // TAPH, TAPL and middle name the search, one at a time: DN, DP, then DM.
  logic [6:0] code, trial, kept, updated;
  assign code    = TAPH ? CODEN : (TAPL ? CODEP : CODEM);
  assign trial   = 7'd1 << ptr;
  assign kept    = CMP ? (code & ~trial) : code;
  assign updated = (ptr == 3'd0) ? kept : (kept | (trial >> 1));

  function automatic logic pinned(input logic [6:0] value);
    pinned = (value == 7'd0) || (value == 7'd127);
  endfunction

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state  <= IDLE;
      ptr    <= 3'd6;
      CODEN  <= 7'd64;
      CODEP  <= 7'd64;
      CODEM  <= 7'd64;
      TAPH   <= 1'b0;
      TAPL   <= 1'b0;
      middle <= 1'b0;
      SAT    <= 1'b0;
    end else begin
      case (state)
        // e0: read FULL once, and start at the high tap or at VDD/2
        IDLE: begin
          TAPH   <= FULL;
          middle <= !FULL;
          state  <= ENTRY;
        end

        // first decision of a search: bit 6 on trial (code 64, ptr 6)
        ENTRY: state <= DECIDE;

        // keep or clear the bit on trial, then try the next lower one
        DECIDE: begin
          if (TAPH) CODEN <= updated;
          else if (TAPL) CODEP <= updated;
          else CODEM <= updated;

          // bit 0 decided: move from DN to DP to DM, or hold after DM
          if (ptr == 3'd0) begin
            ptr    <= 3'd6;
            TAPH   <= 1'b0;
            TAPL   <= TAPH;
            middle <= TAPL;
            state  <= (TAPH || TAPL) ? ENTRY : HOLD;
            if (middle) SAT <= pinned(kept) || pinned(CODEN) || pinned(CODEP);
          end else begin
            ptr <= ptr - 3'd1;
          end
        end

        // HOLD: codes held until RST_N falls
        default: ;
      endcase
    end
  end

  // COMPARE = ~CLK in decision states would open a compare for the clock-to-output time of the
  // state register at the end of a search; last_cmp, set half a period earlier, keeps it shut.
  // chain keeps PRESET high over the same edge when the next search's entry follows.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      last_cmp <= 1'b0;
      chain    <= 1'b0;
    end else begin
      last_cmp <= (state == DECIDE) && (ptr == 3'd0);
      chain    <= (state == DECIDE) && (ptr == 3'd0) && (TAPH || TAPL);
    end
  end

  // Decode the phases. The search registers change only while last_cmp holds COMPARE low, and
  // a reset clears them with COMPARE, so no dump line glitches.
  assign TRIM    = state[0];
  assign DONE    = (state == HOLD);
  assign PRESET  = state[0] && (!state[1] || CLK || chain);
  assign COMPARE = (state == DECIDE) && !CLK && !last_cmp;
  assign DUMPN   = COMPARE && TAPH;
  assign DUMPP   = COMPARE && TAPL;
  assign DUMPM   = COMPARE && middle;

endmodule
