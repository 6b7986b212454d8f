// kohl_rail_trim: successive-approximation searches of the offset-trim codes
`timescale 1ns / 1ns

module kohl_rail_trim (
    input  logic       CLK,      // 100 kHz bench clock
    input  logic       RST_N,    // asynchronous reset, active low; its rise starts the search
    input  logic       CMP,      // decision of the last compare: 1 = code too high
    input  logic       FULL,     // latched at e0: 1 = three searches (DN, DP, DM), 0 = DM alone
    output logic [6:0] CODEN,    // N slice's code as applied; 64 in reset
    output logic [6:0] CODEP,    // P slice's code as applied; 64 in reset
    output logic [6:0] CODEM,    // DM, the code searched at VDD/2; 64 in reset
    output logic [7:0] CODEU,    // ungated DAC's code as applied; 129 in reset
    output logic       HN,       // N slice's half unit to IA; low in DN's compares, DM's if FULL
    output logic       HP,       // P slice's half unit to IA; low in the DP search's compares
    output logic       TRIM,     // search running (entries and decisions)
    output logic       PRESET,   // follower mode: amplifier and decision inverter settle
    output logic       COMPARE,  // loop open: the amplifier integrates its residual offset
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
  logic       full;      // FULL as latched at e0; 0 in reset
  logic       unit_half; // DM's half step is the ungated DAC's bit 0: FULL low's DM search
  logic [6:0] dn, dp;    // DN and DP as searched; DM is CODEM itself
  logic [7:0] unit;      // ungated DAC's code before FULL low's half step

  // TAPH, TAPL and middle name the search, one at a time: DN, DP, then DM.
  logic [6:0] code, trial, kept, updated;
  assign code    = TAPH ? dn : (TAPL ? dp : CODEM);
  assign trial   = 7'd1 << ptr;
  assign kept    = CMP ? (code & ~trial) : code;
  assign updated = (ptr == 3'd0) ? kept : (kept | (trial >> 1));

  function automatic logic pinned(input logic [6:0] value);
    pinned = (value == 7'd0) || (value == 7'd127);
  endfunction

  // add DM's move from 64 to a slice's code, clamped to 0..127
  function automatic logic [6:0] shifted(input logic [6:0] value, input logic [6:0] move);
    logic [7:0] sum, moved;
    sum = {1'b0, value} + {1'b0, move};
    moved = sum - 8'd64;
    if (sum < 8'd64) shifted = 7'd0;
    else if (sum > 8'd191) shifted = 7'd127;
    else shifted = moved[6:0];
  endfunction

  // next searched codes and FULL's latch, at the coming CLK fall
  logic [6:0] dn_next, dp_next, dm_next;
  logic       full_next;
  always_comb begin
    dn_next   = dn;
    dp_next   = dp;
    dm_next   = CODEM;
    full_next = full;
    case (state)
      // latch FULL at e0
      IDLE: full_next = FULL;

      // keep or clear the bit on trial, then try the next lower one
      DECIDE: begin
        if (TAPH) dn_next = updated;
        else if (TAPL) dp_next = updated;
        else dm_next = updated;
      end

      default: ;
    endcase
  end

  // Map the next codes onto the slices and the ungated DAC, and register the result at the
  // same fall as the searched codes: the clamped adders would otherwise glitch the code lines
  // at the start of every compare.
  logic [6:0] applied_n, applied_p;
  logic [7:0] applied_u;
  assign applied_n = full_next ? shifted(dn_next, dm_next) : 7'd64;
  assign applied_p = full_next ? shifted(dp_next, dm_next) : 7'd64;
  assign applied_u = full_next ? 8'd192 - {1'b0, dm_next} : {dm_next, 1'b1};

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state     <= IDLE;
      ptr       <= 3'd6;
      full      <= 1'b0;
      dn        <= 7'd64;
      dp        <= 7'd64;
      CODEM     <= 7'd64;
      CODEN     <= 7'd64;
      CODEP     <= 7'd64;
      unit      <= {7'd64, 1'b1};
      TAPH      <= 1'b0;
      TAPL      <= 1'b0;
      middle    <= 1'b0;
      unit_half <= 1'b0;
      SAT       <= 1'b0;
    end else begin
      full  <= full_next;
      dn    <= dn_next;
      dp    <= dp_next;
      CODEM <= dm_next;
      CODEN <= applied_n;
      CODEP <= applied_p;
      unit  <= applied_u;

      case (state)
        // e0: start at the high tap or at VDD/2
        IDLE: begin
          TAPH      <= FULL;
          middle    <= !FULL;
          unit_half <= !FULL;
          state     <= ENTRY;
        end

        // first decision of a search: bit 6 on trial (code 64, ptr 6)
        ENTRY: state <= DECIDE;

        // bit 0 decided: move from DN to DP to DM, or hold after DM
        DECIDE: begin
          if (ptr == 3'd0) begin
            ptr    <= 3'd6;
            TAPH   <= 1'b0;
            TAPL   <= TAPH;
            middle <= TAPL;
            state  <= (TAPH || TAPL) ? ENTRY : HOLD;
            if (middle)
              SAT <= pinned(dm_next) || pinned(dn) || pinned(dp) || pinned(applied_n) ||
                  pinned(applied_p);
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

  // Decode the phases and the half units. The search registers change only while last_cmp
  // holds COMPARE low, and a reset clears them with COMPARE, so no half-unit line glitches.
  // DM's half step is the N slice's half unit with FULL high and the ungated DAC's bit 0 with
  // FULL low. That bit takes a register of its own because middle && !full would rise for an
  // instant when a reset clears full in a compare of FULL high's DM search.
  assign TRIM    = state[0];
  assign DONE    = (state == HOLD);
  assign PRESET  = state[0] && (!state[1] || CLK || chain);
  assign COMPARE = (state == DECIDE) && !CLK && !last_cmp;
  assign HN      = !(COMPARE && (TAPH || (middle && full)));
  assign HP      = !(COMPARE && TAPL);
  assign CODEU   = {unit[7:1], unit[0] && !(COMPARE && unit_half)};

endmodule
