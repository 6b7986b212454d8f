// kohl_rail_trim_tb: trim searches around the amplifier model
`timescale 1ns / 1ps

package kohl_rail_trim_bench;

  // the model's own defaults: every case with a model checks that its model still has them
  localparam real VDD       = 1.8;
  localparam real GM1       = 225e-6;
  localparam real XN        = 0.53;
  localparam real WN        = 0.045;
  localparam real XP        = 1.22;
  localparam real WP        = 0.05;
  localparam real R1        = 5e6;
  localparam real GM2       = 1.94e-3;
  localparam real GO2       = 19e-6;
  localparam real RL        = 10e3;
  localparam real GN        = GM1 / 2.0;
  localparam real GP        = GM1 / 2.0;
  localparam real IUN       = 21e-9;
  localparam real IUP       = 21e-9;
  localparam real IUU       = 21e-9;
  localparam real VMID      = VDD / 2.0;
  localparam real VTAP_HIGH = VDD * 11.0 / 12.0;
  localparam real VTAP_LOW  = VDD / 12.0;

  localparam real PERIOD        = 10000.0;   // ns, 100 kHz
  localparam real DONE_MAX      = 100000.0;  // ns from the RST_N rise, FULL low
  localparam real DONE_MAX_FULL = 250000.0;  // ns, FULL high

  // The smallest step is DM's with FULL high, two units through both pairs (0.19 mV at VDD/2).
  // A residual of 0.1 of it moves OUT by about 8 mV over the 5 us compare, while the preset
  // settles to within microvolts, so both sides of every level are resolved. The other steps
  // are twice as large, through one pair at the taps or four units with FULL low.
  localparam real MARGIN    = 0.1;       // codes either side of a decision level

  // Run the model at 2 ns, 20 times its own step, to keep the bench within minutes. Its explicit
  // step stays stable below twice its fastest time constant (2.4 ns in preset). Two boundaries
  // and a FULL case also run at the model's own step, and OUT of each pair is compared.
  localparam real SEARCH_DT = 2.0;       // ns
  localparam real STEP_TOLERANCE = 1.0e-3;  // V of OUT at each CLK edge

  localparam int  BOUNDARIES = 127;
  localparam int  RANGE_CASES = 18;
  localparam int  RESET_CASES = 10;
  localparam int  FULL_MODEL_BOUNDARIES = 6;
  localparam int  FULL_RANGE_CASES = 13;
  localparam int  FULL_RESET_CASES = 10;
  localparam int  FULL_TOGGLES = 2;

  // the searches, in the order FULL high runs them, and no search in compare
  localparam int  DN = 0, DP = 1, DM = 2, NONE = -1;

  // whether DM's trials may move a slice's sum past 0 or 127: never, always, or either
  localparam int  NO_CLAMP = 0, CLAMPS = 1, ANY_CLAMP = 2;

  int checks   = 0;
  int failures = 0;

  // conduction over the common mode, as in the model
  function automatic real rising(real level, real x, real w);
    return 1.0 / (1.0 + $exp(-(level - x) / w));
  endfunction

  function automatic real falling(real level, real x, real w);
    return 1.0 / (1.0 + $exp((level - x) / w));
  endfunction

  // both pairs' transconductance at a common mode
  function automatic real share(real level);
    return rising(level, XN, WN) * GN + falling(level, XP, WP) * GP;
  endfunction

  // common mode of each search
  function automatic real level_of(int dac);
    case (dac)
      DN: return VTAP_HIGH;
      DP: return VTAP_LOW;
      default: return VMID;
    endcase
  endfunction

  // clamp to the 7-bit range
  function automatic int clamp_code(int code);
    return code < 0 ? 0 : (code > 127 ? 127 : code);
  endfunction

  function automatic bit pinned(int code);
    return code == 0 || code == 127;
  endfunction

  // a slice's code as applied: 64 with FULL low, its own code moved by DM's distance from 64
  // with FULL high
  function automatic int slice_code(bit full, int code, int dm);
    return full ? clamp_code(code + dm - 64) : 64;
  endfunction

  // the ungated DAC's code as applied: DM and its half step with FULL low, 192 - DM with FULL high
  function automatic int ungated_code(bit full, int dm, bit half);
    return full ? 192 - dm : 2 * dm + half;
  endfunction

  // half-unit lines, each low in the compares that take its half unit away
  function automatic bit half_n(bit full, int comparing);
    return !(comparing == DN || (full && comparing == DM));
  endfunction

  function automatic bit half_p(int comparing);
    return comparing != DP;
  endfunction

  function automatic bit half_u(bit full, int comparing);
    return full || comparing != DM;
  endfunction

  // error current into the summing stage: each pair with its slice, the summing stage and the
  // ungated DAC, for codes as applied (fractions for a balance)
  function automatic real error_current(real level, real an, real ap, real s0, real code_n,
                                        bit h_n, real code_p, bit h_p, real code_u);
    return rising(level, XN, WN) * (an + IUN * (2.0 * code_n - 127.0 + (h_n ? 0.5 : -0.5))) +
        falling(level, XP, WP) * (ap + IUP * (2.0 * code_p - 127.0 + (h_p ? 0.5 : -0.5))) +
        s0 + IUU * (2.0 * code_u - 255.0);
  endfunction

  // Current that node 1 must carry to hold OUT at a common mode against RL, which returns to
  // VDD/2. At a tap the follower in preset lags its input by the gain error that this current
  // needs, and the compare reads the follower's whole error, so a search balances the offset
  // less this current referred to the input.
  function automatic real load_current(real level);
    return (level - VMID) * (GO2 + 1.0 / RL) / (GM2 * R1);
  endfunction

  // follower error in preset that the compare reads, positive moves OUT up
  function automatic real residual(real level, real vos, real an, real ap, real s0, real code_n,
                                   bit h_n, real code_p, bit h_p, real code_u);
    return vos + (error_current(level, an, ap, s0, code_n, h_n, code_p, h_p, code_u) -
                  load_current(level)) / share(level);
  endfunction

  // residual in the compare of one search, from the searched codes
  function automatic real trial_residual(bit full, int dac, real vos, real an, real ap, real s0,
                                         int dn, int dp, int dm);
    return residual(level_of(dac), vos, an, ap, s0, slice_code(full, dn, dm),
                    half_n(full, dac), slice_code(full, dp, dm), half_p(dac),
                    ungated_code(full, dm, half_u(full, dac)));
  endfunction

  // trim current with every half unit held, for fractional codes and sums left unclamped
  function automatic real held_current(real level, bit full, real dn, real dp, real dm);
    if (full)
      return error_current(level, 0.0, 0.0, 0.0, dn + dm - 64.0, 1'b1, dp + dm - 64.0, 1'b1,
                           192.0 - dm);
    return error_current(level, 0.0, 0.0, 0.0, 64.0, 1'b1, 64.0, 1'b1, 2.0 * dm + 1.0);
  endfunction

  // code nearest to a balance, clamped to the 7-bit range
  function automatic int nearest(real balance);
    if (balance <= 0.0) return 0;
    if (balance >= 127.0) return 127;
    return $rtoi(balance + 0.5);
  endfunction

  // offset at VDD/2 that puts FULL low's balance at DM code BM
  function automatic real full_low_vos(real bm);
    return (load_current(VMID) - held_current(VMID, 1'b0, 64.0, 64.0, bm)) / share(VMID);
  endfunction

  // Errors that put each FULL search's balance at BN, BP and BM: at its own common mode, with
  // the codes that the earlier searches end at and 64 in the later ones, the code searched
  // would cancel the follower's error exactly at its balance, the slices' sums taken unclamped.
  // The three rows are linear in AN, AP and S0; which = DN returns AN, DP returns AP and DM
  // returns S0.
  function automatic real planted_error(int which, real bn, real bp, real bm);
    real a1, b1, y1, a2, b2, y2, a3, b3, y3, det;
    a1 = rising(VTAP_HIGH, XN, WN);
    b1 = falling(VTAP_HIGH, XP, WP);
    y1 = load_current(VTAP_HIGH) - held_current(VTAP_HIGH, 1'b1, bn, 64.0, 64.0);
    a2 = rising(VTAP_LOW, XN, WN);
    b2 = falling(VTAP_LOW, XP, WP);
    y2 = load_current(VTAP_LOW) - held_current(VTAP_LOW, 1'b1, nearest(bn), bp, 64.0);
    a3 = rising(VMID, XN, WN);
    b3 = falling(VMID, XP, WP);
    y3 = load_current(VMID) - held_current(VMID, 1'b1, nearest(bn), nearest(bp), bm);

    // solve a * AN + b * AP + S0 = y by Cramer's rule
    det = a1 * (b2 - b3) - b1 * (a2 - a3) + (a2 * b3 - a3 * b2);
    case (which)
      DN: return (y1 * (b2 - b3) - b1 * (y2 - y3) + (y2 * b3 - y3 * b2)) / det;
      DP: return (a1 * (y2 - y3) - y1 * (a2 - a3) + (a2 * y3 - a3 * y2)) / det;
      default: return (a1 * (b2 * y3 - b3 * y2) - b1 * (a2 * y3 - a3 * y2) +
                       y1 * (a2 * b3 - a3 * b2)) / det;
    endcase
  endfunction

  // balance MARGIN below (odd) or above (even) the level between codes i / 2 and i / 2 + 1
  function automatic real boundary_balance(int i);
    return i / 2 + 0.5 + (i % 2 ? -MARGIN : MARGIN);
  endfunction

  // a model parameter equal to the bench's within rounding
  function automatic bit near(real value, real expected);
    return $abs(value - expected) <= 1.0e-9 * $abs(expected);
  endfunction

  // FULL low: DM's balances across the range and past both ends, and the codes they end at
  function automatic real range_balance(int j);
    case (j)
      0:  return -536.0;
      1:  return -40.0;
      2:  return -0.45;
      3:  return 0.45;
      4:  return 0.55;
      5:  return 13.6;
      6:  return 31.6;
      7:  return 47.3;
      8:  return 63.9;
      9:  return 64.0;
      10: return 64.4;
      11: return 80.7;
      12: return 100.2;
      13: return 126.45;
      14: return 126.55;
      15: return 127.4;
      16: return 160.0;
      default: return 600.0;
    endcase
  endfunction

  function automatic int range_code(int j);
    case (j)
      0, 1, 2, 3: return 0;
      4:  return 1;
      5:  return 14;
      6:  return 32;
      7:  return 47;
      8, 9, 10: return 64;
      11: return 81;
      12: return 100;
      13: return 126;
      default: return 127;
    endcase
  endfunction

  // mid-search resets, FULL low: balance, release, RST_N fall and how long it stays low (ns)
  function automatic real reset_balance(int j);
    case (j)
      0: return 64.3;
      1: return 36.6;
      2: return 97.1;
      3: return 53.2;
      4: return 120.4;
      5: return 62.2;
      6: return -20.0;
      7: return 110.7;
      8: return 85.2;
      default: return 23.3;
    endcase
  endfunction

  function automatic real reset_release(int j);
    case (j)
      0: return 0.0;       // RST_N never rises
      1: return 3017.0;
      2: return 6017.0;
      3: return 1017.0;
      4: return 9517.0;
      5: return 4017.0;
      6: return 2017.0;
      7: return 1517.0;
      8: return 2017.0;
      default: return 2017.0;
    endcase
  endfunction

  function automatic real reset_fall(int j);
    case (j)
      0: return 0.0;
      1: return 14000.0;   // entry
      2: return 42300.0;   // compare of bit 4
      3: return 67300.0;   // preset of bit 2
      4: return 50001.0;   // 1 ns after the CLK fall e4
      5: return 83000.0;   // last compare
      6: return 95000.0;   // after DONE with SAT set
      7: return 90001.0;   // 1 ns after DONE
      8: return 33333.0;   // 100 ns pulse in the compare of bit 5
      default: return 7000.0;  // before e0
    endcase
  endfunction

  function automatic real reset_low(int j);
    case (j)
      0: return 0.0;
      1: return 3000.0;
      2: return 4000.0;
      3: return 10000.0;
      4: return 2517.0;
      5: return 6000.0;
      6: return 5017.0;
      7: return 7000.0;
      8: return 100.0;
      default: return 1000.0;
    endcase
  endfunction

  // FULL: the levels 0/1, 63/64 and 126/127 of each search through the model. DM's trials
  // keep both sums within 0..127 only where DN and DP sit on the other side of 64 from DM,
  // so each case pairs them accordingly.
  function automatic int model_level(int t, int dac);
    case (t)
      0: return dac == DN ? 0 : (dac == DP ? 63 : 126);
      1: return dac == DN ? 63 : (dac == DP ? 126 : 0);
      2: return 63;
      3: return dac == DN ? 126 : (dac == DP ? 63 : 0);
      4: return dac == DN ? 63 : (dac == DP ? 0 : 126);
      default: return dac == DM ? 0 : 126;
    endcase
  endfunction

  // FULL: balances past and near the ends of each range, DM of either sign, and the slices'
  // sums clamped on trial or at the end, with the codes each search ends at
  function automatic real full_range_balance(int j, int dac);
    case (j)
      0:  return dac == DN ? -3.0 : (dac == DP ? 140.0 : 63.3);    // DN at 0 holds CODEN at 0
      1:  return dac == DN ? 135.0 : (dac == DP ? -10.0 : -0.2);
      2:  return dac == DN ? 1.2 : (dac == DP ? 125.8 : 126.6);
      3:  return dac == DN ? 40.3 : (dac == DP ? 85.6 : 51.2);     // DM below 64
      4:  return dac == DN ? 70.6 : (dac == DP ? 55.2 : 83.7);     // DM above 64
      5:  return dac == DN ? 120.0 : (dac == DP ? 60.0 : 66.3);    // CODEN at 127 on trial
      6:  return dac == DN ? 70.2 : (dac == DP ? 8.0 : 61.7);      // CODEP at 0 on trial
      7:  return dac == DN ? 10.0 : (dac == DP ? 64.0 : 54.0);     // CODEN ends at 0
      8:  return dac == DN ? 64.0 : (dac == DP ? 12.0 : 52.0);     // CODEP ends at 0
      9:  return dac == DN ? 120.0 : (dac == DP ? 64.0 : 80.0);    // CODEN at 127 carries DM up
      10: return dac == DN ? 8.0 : (dac == DP ? 64.0 : 40.0);      // CODEN at 0 carries DM down
      11: return dac == DN ? 30.4 : (dac == DP ? 97.3 : 200.0);
      default: return 64.0;
    endcase
  endfunction

  function automatic int full_range_code(int j, int dac);
    case (j)
      0:  return dac == DN ? 0 : (dac == DP ? 127 : 0);
      1:  return dac == DN ? 127 : 0;
      2:  return dac == DN ? 1 : (dac == DP ? 126 : 127);
      3:  return dac == DN ? 40 : (dac == DP ? 86 : 51);
      4:  return dac == DN ? 71 : (dac == DP ? 55 : 84);
      5:  return dac == DN ? 120 : (dac == DP ? 60 : 66);
      6:  return dac == DN ? 70 : (dac == DP ? 8 : 62);
      7:  return dac == DN ? 10 : (dac == DP ? 64 : 54);
      8:  return dac == DN ? 64 : (dac == DP ? 12 : 52);
      9:  return dac == DN ? 120 : (dac == DP ? 64 : 127);
      10: return dac == DN ? 8 : (dac == DP ? 64 : 0);
      11: return dac == DN ? 30 : (dac == DP ? 97 : 127);
      default: return 64;
    endcase
  endfunction

  function automatic int full_range_clamp(int j);
    case (j)
      3, 4, 12: return NO_CLAMP;
      default: return CLAMPS;
    endcase
  endfunction

  // FULL resets, release at 3017 ns so that e0 is at 10 us and search k begins at 10 + 80k us
  function automatic real full_reset_fall(int j);
    case (j)
      0: return 14000.0;   // DN entry
      1: return 42300.0;   // DN compare of bit 4
      2: return 95000.0;   // DP entry
      3: return 90001.0;   // 1 ns after the CLK fall that ends DN and starts the DP entry
      4: return 137300.0;  // DP preset of bit 2
      5: return 173000.0;  // DM entry
      6: return 243000.0;  // DM last compare
      7: return 255000.0;  // after DONE with SAT set
      8: return 33333.0;   // 100 ns pulse in the DN compare of bit 5
      default: return 170001.0;  // 1 ns after the CLK fall that starts the DM entry
    endcase
  endfunction

  function automatic real full_reset_low(int j);
    case (j)
      0: return 3000.0;
      1: return 4000.0;
      2: return 10000.0;
      3: return 2517.0;
      4: return 6000.0;
      5: return 1000.0;
      6: return 6000.0;
      7: return 7000.0;
      8: return 100.0;
      default: return 5017.0;
    endcase
  endfunction

  function automatic real full_reset_balance(int j, int dac);
    case (j % 4)
      0: return dac == DN ? 21.3 : (dac == DP ? 104.8 : 57.6);
      1: return dac == DN ? 96.7 : (dac == DP ? 12.2 : 80.9);
      2: return dac == DN ? 60.6 : (dac == DP ? 66.1 : 30.3);
      default: return dac == DN ? 130.0 : (dac == DP ? 44.4 : 9.8);
    endcase
  endfunction

endpackage

module trim_case
  import kohl_rail_trim_bench::*;
#(
    parameter int  KIND       = 0,     // FULL low 0 to 3, FULL 4 to 8: see the names below
    parameter int  INDEX      = 0,
    parameter bit  FULL_SET   = 1'b0,  // FULL over the first release
    parameter bit  FULL_AGAIN = 1'b0,  // FULL from a second RST_N fall on
    parameter real TOGGLE     = 0.0,   // ns between FULL changes in reset and after e0; 0 for none
    parameter real BN         = 64.0,  // balance codes; FULL low cases use BM alone
    parameter real BP         = 64.0,
    parameter real BM         = 64.0,
    parameter int  END_N      = -1,    // codes the searches end at; -1: nearest to balance
    parameter int  END_P      = -1,
    parameter int  END_M      = -1,
    parameter int  CLAMP      = NO_CLAMP,  // DM's trials and the slices' sums, FULL high
    parameter bit  ANALOG     = 1'b1,  // decisions from the model; 0 from an ideal comparator
    parameter bit  WHOLE      = 1'b1,  // the run lasts past DONE
    parameter real RELEASE    = 1017.0,  // ns; 0 holds RST_N low throughout
    parameter real FALL       = 0.0,     // ns of a second RST_N fall; 0 for none
    parameter real LOW        = 0.0,     // ns that RST_N stays low after it
    parameter real MODEL_DT   = SEARCH_DT,  // ns; 0 keeps the model's own step
    parameter real END        = 110000.0
) (
    input logic CLK
);

  // FULL cases plant errors through the three balances, FULL low cases an offset at VDD/2
  localparam bit  PLANTED = (KIND >= 4);
  localparam real MODEL_VOS = PLANTED ? 0.0 : full_low_vos(BM);
  localparam real AN = PLANTED ? planted_error(DN, BN, BP, BM) : 0.0;
  localparam real AP = PLANTED ? planted_error(DP, BN, BP, BM) : 0.0;
  localparam real S0 = PLANTED ? planted_error(DM, BN, BP, BM) : 0.0;

  typedef enum int {
    MODEL, REFERENCE, RESET_OUT, ENTRY, PHASES, TAPS, TRAJECTORY, FINAL_CODE, SATURATION, HOLD,
    DONE_TIME, PULSES, GLITCHES, MID_RESET, COMPLETED, CHECK_KINDS
  } check_t;

  string name;
  bit applies[CHECK_KINDS];
  bit reached[CHECK_KINDS];
  bit failed[CHECK_KINDS];

  logic       RST_N, FULL;
  logic       cmp;
  real        OUT, held;
  logic [6:0] CODEN, CODEP, CODEM;
  logic [7:0] CODEU;
  logic       HN, HP, TRIM, PRESET, COMPARE, TAPH, TAPL, DONE, SAT;

  kohl_rail_trim search (
      .CLK(CLK), .RST_N(RST_N), .CMP(cmp), .FULL(FULL), .CODEN(CODEN), .CODEP(CODEP),
      .CODEM(CODEM), .CODEU(CODEU), .HN(HN), .HP(HP), .TRIM(TRIM), .PRESET(PRESET),
      .COMPARE(COMPARE), .TAPH(TAPH), .TAPL(TAPL), .DONE(DONE), .SAT(SAT)
  );

  // record one check; only its first miss is printed
  function automatic void judge(check_t kind, bit ok, string detail);
    reached[kind] = 1'b1;
    if (!ok && !failed[kind]) begin
      failed[kind] = 1'b1;
      $display("FAIL %s: %s: %s at %0.3f us", name, kind.name(), detail, $realtime / 1000.0);
    end
  endfunction

  // decide through the model and the decision path: OUT stored at the end of preset, compared
  // on the CLK rise
  if (ANALOG) begin : amp_block
    if (MODEL_DT > 0.0) begin : stepped
      kohl_rail_model #(.VOS(MODEL_VOS), .AN(AN), .AP(AP), .S0(S0), .DT(MODEL_DT)) amp (
          .INP(VMID), .INM(VMID), .OUT(OUT), .CODEN(CODEN), .CODEP(CODEP), .CODEU(CODEU),
          .HN(HN), .HP(HP), .TRIM(TRIM), .PRESET(PRESET), .COMPARE(COMPARE), .TAPH(TAPH),
          .TAPL(TAPL)
      );
    end else begin : stepped
      kohl_rail_model #(.VOS(MODEL_VOS), .AN(AN), .AP(AP), .S0(S0)) amp (
          .INP(VMID), .INM(VMID), .OUT(OUT), .CODEN(CODEN), .CODEP(CODEP), .CODEU(CODEU),
          .HN(HN), .HP(HP), .TRIM(TRIM), .PRESET(PRESET), .COMPARE(COMPARE), .TAPH(TAPH),
          .TAPL(TAPL)
      );
    end

    always @(negedge PRESET) held = OUT;
    always @(posedge CLK) cmp <= (OUT > held);

    // check the model's defaults against the bench's
    initial begin
      #1;
      judge(MODEL, stepped.amp.VDD == VDD && stepped.amp.GM1 == GM1 && stepped.amp.XN == XN &&
            stepped.amp.WN == WN && stepped.amp.XP == XP && stepped.amp.WP == WP &&
            stepped.amp.R1 == R1 && stepped.amp.GM2 == GM2 && stepped.amp.GO2 == GO2 &&
            stepped.amp.RL == RL && stepped.amp.GN == GN && stepped.amp.GP == GP &&
            stepped.amp.IUN == IUN && stepped.amp.IUP == IUP && stepped.amp.IUU == IUU &&
            near(stepped.amp.VTAP_HIGH, VTAP_HIGH) && near(stepped.amp.VTAP_LOW, VTAP_LOW),
            $sformatf("model IUN/IUP/IUU %g/%g/%g A, taps %g/%g V differ from the bench's",
                      stepped.amp.IUN, stepped.amp.IUP, stepped.amp.IUU, stepped.amp.VTAP_HIGH,
                      stepped.amp.VTAP_LOW));
    end
  end else begin : ideal_block
    // decide by the sign of the bench's own follower error in the middle of each compare, from
    // the codes and half units as applied
    logic decision;
    always @(negedge CLK) begin
      #(PERIOD / 4.0);
      decision = residual(TAPH ? VTAP_HIGH : (TAPL ? VTAP_LOW : VMID), MODEL_VOS, AN, AP, S0,
                          CODEN, HN, CODEP, HP, CODEU) > 0.0;
    end
    always @(posedge CLK) cmp <= decision;
  end

  function automatic string outputs();
    return $sformatf({"CODEN %0d CODEP %0d CODEM %0d CODEU %0d HN %b HP %b TRIM %b PRESET %b ",
                      "COMPARE %b TAP %b%b DONE %b SAT %b"}, CODEN, CODEP, CODEM, CODEU, HN, HP,
                     TRIM, PRESET, COMPARE, TAPH, TAPL, DONE, SAT);
  endfunction

  function automatic bit at_reset();
    return CODEN === 7'd64 && CODEP === 7'd64 && CODEM === 7'd64 && CODEU === 8'd129 &&
        HN === 1'b1 && HP === 1'b1 && TRIM === 1'b0 && PRESET === 1'b0 && COMPARE === 1'b0 &&
        TAPH === 1'b0 && TAPL === 1'b0 && DONE === 1'b0 && SAT === 1'b0;
  endfunction

  // Reference searches with an ideal comparator, FULL low [0] and high [1]: the code on trial in
  // each decision of each search, then the code it ends at, and whether DM's trials clamped a
  // slice's sum.
  int reference[2][3][8];
  bit clamped[2];
  initial begin : reference_search
    int codes[3];
    logic [6:0] code;
    for (int full = 0; full < 2; full++) begin
      clamped[full] = 1'b0;
      for (int dac = DN; dac <= DM; dac++) begin
        codes[dac] = 64;
        for (int i = 0; i < 8; i++) reference[full][dac][i] = 64;
      end
      for (int dac = (full ? DN : DM); dac <= DM; dac++) begin
        code = 7'd64;
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
          reference[full][dac][6-bit_index] = code;
          codes[dac] = code;
          if (full && dac == DM &&
              (codes[DN] + code - 64 != slice_code(1'b1, codes[DN], code) ||
               codes[DP] + code - 64 != slice_code(1'b1, codes[DP], code)))
            clamped[full] = 1'b1;
          if (trial_residual(full, dac, MODEL_VOS, AN, AP, S0, codes[DN], codes[DP],
                             codes[DM]) > 0.0)
            code[bit_index] = 1'b0;
          if (bit_index > 0) code[bit_index-1] = 1'b1;
        end
        reference[full][dac][7] = code;
        codes[dac] = code;
      end
    end
  end

  // name the case and list its checks
  initial begin
    case (KIND)
      0, 3: begin
        name = $sformatf("boundary %0d/%0d %s%0.2f code", INDEX / 2, INDEX / 2 + 1,
                         INDEX % 2 ? "-" : "+", MARGIN);
        if (KIND == 3 && MODEL_DT > 0.0) name = {name, $sformatf(", model at %0.1f ns", MODEL_DT)};
        if (KIND == 3 && MODEL_DT == 0.0) name = {name, ", model at its own step"};
      end
      1: name = $sformatf("range %0d", INDEX);
      2: name = $sformatf("reset %0d", INDEX);
      4: name = $sformatf("full boundary %0d", INDEX);
      5: name = $sformatf("full range %0d", INDEX);
      6: name = $sformatf("full reset %0d", INDEX);
      7: name = $sformatf("full toggle %0d", INDEX);
      9: name = $sformatf("full mixed %0d", INDEX);
      default: begin
        name = "full step pair, model at its own step";
        if (MODEL_DT > 0.0) name = $sformatf("full step pair, model at %0.1f ns", MODEL_DT);
      end
    endcase
    if (PLANTED) name = {name, $sformatf(" (balances DN %0.2f DP %0.2f DM %0.2f)", BN, BP, BM)};
    else name = {name, $sformatf(" (balance DM %0.2f)", BM)};
    if (!ANALOG) name = {name, ", ideal comparator"};
    applies[MODEL] = ANALOG;
    applies[REFERENCE] = 1'b1;
    applies[RESET_OUT] = 1'b1;
    applies[PULSES] = 1'b1;
    applies[GLITCHES] = 1'b1;
    if (RELEASE > 0.0) begin
      applies[ENTRY] = 1'b1;
      applies[PHASES] = 1'b1;
      applies[TAPS] = 1'b1;
      applies[TRAJECTORY] = 1'b1;
      applies[FINAL_CODE] = WHOLE;
      applies[SATURATION] = WHOLE;
      applies[HOLD] = WHOLE;
      applies[DONE_TIME] = WHOLE;
      applies[COMPLETED] = WHOLE;
    end
    if (FALL > 0.0) applies[MID_RESET] = 1'b1;
  end

  // the code a search should end at: the case's own, or the nearest to its balance
  function automatic int end_code(int given, real balance);
    return given >= 0 ? given : nearest(balance);
  endfunction

  // check the reference searches against the codes that the balances call for
  initial begin
    #1;
    if (PLANTED) begin
      judge(REFERENCE, reference[1][DN][7] == end_code(END_N, BN) &&
            reference[1][DP][7] == end_code(END_P, BP) &&
            (CLAMP == ANY_CLAMP || clamped[1] == (CLAMP == CLAMPS)) &&
            (reference[1][DM][7] == end_code(END_M, BM) || (clamped[1] && END_M < 0)),
            $sformatf("FULL reference ends at %0d %0d %0d (DM's sums %s), expected %0d %0d %0d",
                      reference[1][DN][7], reference[1][DP][7], reference[1][DM][7],
                      clamped[1] ? "clamped" : "in range", end_code(END_N, BN),
                      end_code(END_P, BP), end_code(END_M, BM)));
    end else begin
      judge(REFERENCE, reference[0][DM][7] == end_code(END_M, BM),
            $sformatf("reference search ends at %0d, expected %0d", reference[0][DM][7],
                      end_code(END_M, BM)));
    end
  end

  // drive RST_N: low from 1 ns (a real edge), released, optionally reset once more
  initial begin
    #1 RST_N = 1'b0;
    if (RELEASE > 0.0) begin
      #(RELEASE - 1.0) RST_N = 1'b1;
      if (FALL > 0.0) begin
        #(FALL - RELEASE) RST_N = 1'b0;
        FULL = FULL_AGAIN;
        #(LOW) RST_N = 1'b1;
      end
    end
  end

  // position in the search: CLK falls since the last RST_N rise, -1 in reset; FULL as at e0
  int   position = -1;
  bit   mode;
  real  released_at = 0.0;
  real  last_fall = -1.0;
  int   rises[7];
  bit   done_since_release, final_seen;
  logic [6:0] held_codes[3];
  logic [7:0] held_unit;
  logic       held_sat;

  // drive FULL: toggled in reset and from just after e0, steady over the release and e0
  initial begin
    FULL = FULL_SET;
    if (TOGGLE > 0.0) begin
      while ($realtime + TOGGLE < RELEASE - 500.0) #(TOGGLE) FULL = ~FULL;
      FULL = FULL_SET;
      wait (position == 1);
      #300;
      forever #(TOGGLE) FULL = ~FULL;
    end
  end

  always @(posedge RST_N) begin
    position = 0;
    released_at = $realtime;
    for (int line = 0; line < 7; line++) rises[line] = 0;
    done_since_release = 1'b0;
    final_seen = 1'b0;
  end

  always @(negedge RST_N) begin
    position = -1;
    if ($realtime > 2.0) begin
      #1;
      judge(MID_RESET, at_reset(), {"1 ns after RST_N fell: ", outputs()});
    end
  end

  always @(negedge CLK) begin
    last_fall = $realtime;
    if (RST_N === 1'b1 && position >= 0) begin
      if (position == 0) mode = FULL;
      position++;
    end
  end

  // searches in this run, the search at a position, and the position of the hold
  function automatic int first_dac();
    return mode ? DN : DM;
  endfunction

  function automatic int hold_position();
    return 8 * (DM - first_dac() + 1) + 1;
  endfunction

  function automatic int dac_at(int at);
    return first_dac() + (at - 1) / 8;
  endfunction

  // searched code at a position: 64 before its search, the reference during and after
  function automatic int expected_code(int dac, int at);
    int step;
    if (dac < first_dac() || dac > dac_at(at)) return 64;
    if (at >= hold_position() || dac < dac_at(at)) return reference[mode][dac][7];
    step = (at - 1) % 8;
    return step == 0 ? 64 : reference[mode][dac][step-1];
  endfunction

  // codes as applied at a position, the search named in compare or NONE
  function automatic int expected_n(int at);
    return slice_code(mode, expected_code(DN, at), expected_code(DM, at));
  endfunction

  function automatic int expected_p(int at);
    return slice_code(mode, expected_code(DP, at), expected_code(DM, at));
  endfunction

  function automatic int expected_u(int at, int comparing);
    return ungated_code(mode, expected_code(DM, at), half_u(mode, comparing));
  endfunction

  function automatic bit codes_are(int at, int comparing);
    return CODEN === expected_n(at) && CODEP === expected_p(at) &&
        CODEM === expected_code(DM, at) && CODEU === expected_u(at, comparing);
  endfunction

  function automatic string codes_expected(int at, int comparing);
    return $sformatf("CODEN %0d CODEP %0d CODEM %0d CODEU %0d, expected %0d %0d %0d %0d", CODEN,
                     CODEP, CODEM, CODEU, expected_n(at), expected_p(at),
                     expected_code(DM, at), expected_u(at, comparing));
  endfunction

  // SAT: DM pinned, and with FULL high DN, DP or either sum as applied pinned too
  function automatic bit expected_sat();
    int at = hold_position();
    return pinned(expected_code(DM, at)) || (mode && (pinned(expected_code(DN, at)) ||
        pinned(expected_code(DP, at)) || pinned(expected_n(at)) || pinned(expected_p(at))));
  endfunction

  // Sample every output in the middle of each CLK half period. The extra 0.25 ns keeps the
  // samples off the RST_N edges, which fall on whole nanoseconds.
  always @(CLK) begin
    int dac, comparing;
    #(PERIOD / 4.0 + 0.25);
    dac = dac_at(position);
    comparing = CLK ? NONE : dac;
    if (RST_N !== 1'b1 || position <= 0) begin
      judge(RESET_OUT, at_reset(), {"in reset or before e0: ", outputs()});
    end else if (position < hold_position()) begin
      judge(TAPS, TAPH === (dac == DN) && TAPL === (dac == DP),
            $sformatf("search %0d (0 DN, 1 DP, 2 DM): %s", dac, outputs()));
      if ((position - 1) % 8 == 0) begin
        judge(ENTRY, TRIM === 1'b1 && PRESET === 1'b1 && COMPARE === 1'b0 && HN === 1'b1 &&
              HP === 1'b1 && DONE === 1'b0 && SAT === 1'b0 && codes_are(position, NONE),
              {"entry: ", outputs(), ", ", codes_expected(position, NONE)});
      end else begin
        judge(PHASES, TRIM === 1'b1 && DONE === 1'b0 && SAT === 1'b0 && PRESET === CLK &&
              COMPARE === !CLK && HN === half_n(mode, comparing) &&
              HP === half_p(comparing),
              $sformatf("decision %0d, CLK %b: %s", (position - 1) % 8, CLK, outputs()));
        judge(TRAJECTORY, codes_are(position, comparing),
              $sformatf("decision %0d, CLK %b: %s", (position - 1) % 8, CLK,
                        codes_expected(position, comparing)));
      end
    end else begin
      if (!final_seen) begin
        final_seen = 1'b1;
        held_codes = '{CODEN, CODEP, CODEM};
        held_unit = CODEU;
        held_sat = SAT;
        judge(FINAL_CODE, codes_are(position, NONE),
              {"after DONE: ", codes_expected(position, NONE)});
        judge(SATURATION, SAT === expected_sat(),
              $sformatf("CODEN %0d CODEP %0d CODEM %0d: SAT %b, expected %b", CODEN, CODEP,
                        CODEM, SAT, expected_sat()));
      end
      judge(HOLD, CODEN === held_codes[0] && CODEP === held_codes[1] &&
            CODEM === held_codes[2] && CODEU === held_unit && SAT === held_sat &&
            HN === 1'b1 && HP === 1'b1 && TRIM === 1'b0 && PRESET === 1'b0 &&
            COMPARE === 1'b0 && TAPH === 1'b0 && TAPL === 1'b0 && DONE === 1'b1,
            {"after DONE: ", outputs()});
    end
  end

  // count the rises of the phase and tap lines and the falls of the half-unit lines: none in
  // reset or after DONE, zero-delay glitches included
  function automatic void rose(int line, string line_name);
    if (RST_N !== 1'b1 || DONE !== 1'b0) judge(PULSES, 1'b0, {line_name, " moved: ", outputs()});
    else rises[line]++;
  endfunction

  always @(posedge COMPARE) rose(0, "COMPARE");
  always @(posedge PRESET) rose(1, "PRESET");
  always @(posedge TAPH) rose(2, "TAPH");
  always @(posedge TAPL) rose(3, "TAPL");
  always @(negedge HN) rose(4, "HN");
  always @(negedge HP) rose(5, "HP");

  // CODEU[0] falls in a compare only as FULL low's half step: with FULL high it is DM's bit 0,
  // which is 0 on every trial but the last and falls only when the search ends
  always @(negedge CODEU[0]) if (COMPARE === 1'b1) rose(6, "CODEU[0] in compare");

  // PRESET runs on from the last decision of one FULL search into the next one's entry
  function automatic bit rises_expected();
    if (mode)
      return rises[0] == 21 && rises[1] == 22 && rises[2] == 1 && rises[3] == 1 &&
          rises[4] == 14 && rises[5] == 7 && rises[6] == 0;
    return rises[0] == 7 && rises[1] == 8 && rises[2] == 0 && rises[3] == 0 && rises[4] == 0 &&
        rises[5] == 0 && rises[6] == 7;
  endfunction

  always @(posedge DONE) begin
    done_since_release = 1'b1;
    judge(DONE_TIME, position == hold_position() &&
          $realtime - released_at <= (mode ? DONE_MAX_FULL : DONE_MAX),
          $sformatf("FULL %b: DONE rose %0.3f us after RST_N at CLK fall %0d", mode,
                    ($realtime - released_at) / 1000.0, position - 1));
    judge(PULSES, rises_expected(),
          $sformatf({"FULL %b: rises of COMPARE %0d PRESET %0d TAPH %0d TAPL %0d, falls of HN ",
                     "%0d HP %0d CODEU[0] %0d before DONE"}, mode, rises[0], rises[1],
                    rises[2], rises[3], rises[4], rises[5], rises[6]));
  end

  // The code lines may change once at a time, and only at a CLK fall or in reset: a second
  // change at the same instant is a zero-delay glitch through the mapping. CODEU[0] also
  // follows COMPARE with FULL low.
  real changed_at[5] = '{-1.0, -1.0, -1.0, -1.0, -1.0};
  function automatic void code_moved(int line, string line_name, bit at_fall);
    judge(GLITCHES, $realtime != changed_at[line] &&
          (!at_fall || RST_N !== 1'b1 || $realtime == last_fall),
          $sformatf("%s moved %s: %s", line_name, $realtime == changed_at[line] ?
                    "twice at one instant" : "between CLK falls", outputs()));
    changed_at[line] = $realtime;
  endfunction

  always @(CODEN) code_moved(0, "CODEN", 1'b1);
  always @(CODEP) code_moved(1, "CODEP", 1'b1);
  always @(CODEM) code_moved(2, "CODEM", 1'b1);
  always @(CODEU[7:1]) code_moved(3, "CODEU[7:1]", 1'b1);
  always @(CODEU[0]) code_moved(4, "CODEU[0]", 1'b0);

  // close the case: every check that applies must have been reached and met
  initial begin
    #(END);
    if (!failed[PULSES]) reached[PULSES] = 1'b1;
    if (WHOLE && RELEASE > 0.0)
      judge(COMPLETED, done_since_release, "no DONE after the last RST_N rise");
    for (check_t kind = kind.first(); kind != CHECK_KINDS; kind = kind.next()) begin
      if (applies[kind]) begin
        checks++;
        if (!reached[kind]) begin
          failed[kind] = 1'b1;
          $display("FAIL %s: %s: never reached", name, kind.name());
        end
        if (failed[kind]) failures++;
      end
    end
  end

endmodule

module kohl_rail_trim_tb;
  import kohl_rail_trim_bench::*;

  // 1: FULL low boundaries, range and model steps; 2: FULL low resets; 3: FULL searches;
  // 4: FULL resets
  parameter int GROUP = 1;

  // Group 1 releases every search before the first CLK fall, so each is over by 90 us, and its
  // FULL step pair covers the DN search and the swing to the low tap. Group 3 releases up to
  // 20 us, so its last DONE comes at 260 us. The resets need two searches each.
  localparam real END = GROUP == 1 ? 100000.0 : (GROUP == 2 ? 205000.0 :
                                                 (GROUP == 3 ? 275000.0 : 520000.0));
  localparam int STEP_PAIRS = 3;

  logic CLK = 1'b0;
  always #(PERIOD / 2.0) CLK = ~CLK;

  // FULL low: both sides of every level, the range and the mid-search resets
  for (genvar i = 0; i < (GROUP == 1 ? 2 * BOUNDARIES : 0); i++) begin : boundary
    trim_case #(
        .KIND(0), .INDEX(i), .BM(boundary_balance(i)), .RELEASE(1017.0 + (i * 3001) % 8900),
        .END(END)
    ) c (.CLK(CLK));
  end

  for (genvar j = 0; j < (GROUP == 1 ? RANGE_CASES : 0); j++) begin : range
    trim_case #(
        .KIND(1), .INDEX(j), .BM(range_balance(j)), .END_M(range_code(j)),
        .RELEASE(1017.0 + (j * 3001 + 500) % 8900), .END(END)
    ) c (.CLK(CLK));
  end

  for (genvar j = 0; j < (GROUP == 2 ? RESET_CASES : 0); j++) begin : reset
    trim_case #(
        .KIND(2), .INDEX(j), .BM(reset_balance(j)), .RELEASE(reset_release(j)),
        .FALL(reset_fall(j)), .LOW(reset_low(j)), .END(END)
    ) c (.CLK(CLK));
  end

  // FULL: every level of each search against the ideal comparator. DP takes the other side of
  // DN's level and DM the mirror of it, so that DM's trials never clamp a slice's sum.
  for (genvar i = 0; i < (GROUP == 3 ? 2 * BOUNDARIES : 0); i++) begin : full_boundary
    trim_case #(
        .KIND(4), .INDEX(i), .FULL_SET(1'b1), .BN(boundary_balance(i)),
        .BP(boundary_balance(i ^ 1)), .BM(boundary_balance(2 * BOUNDARIES - 1 - i)),
        .ANALOG(1'b0), .RELEASE(1017.0 + (i * 3001) % 18900), .END(END)
    ) c (.CLK(CLK));
  end

  // FULL: the levels of DP and DM in shuffled orders against DN's, the sums clamped on some
  // of DM's trials; DM's code is held to the nearest only where none clamps
  for (genvar i = 0; i < (GROUP == 3 ? 2 * BOUNDARIES : 0); i++) begin : full_mixed
    trim_case #(
        .KIND(9), .INDEX(i), .FULL_SET(1'b1), .BN(boundary_balance(i)),
        .BP(boundary_balance((37 * i + 11) % (2 * BOUNDARIES))),
        .BM(boundary_balance((101 * i + 200) % (2 * BOUNDARIES))), .CLAMP(ANY_CLAMP),
        .ANALOG(1'b0), .RELEASE(1017.0 + (i * 3001 + 1500) % 18900), .END(END)
    ) c (.CLK(CLK));
  end

  // FULL: both sides of the levels 0/1, 63/64 and 126/127 of each search through the model
  for (genvar t = 0; t < (GROUP == 3 ? FULL_MODEL_BOUNDARIES : 0); t++) begin : full_model
    localparam int SIDE = t < 3 ? 1 : 0;
    trim_case #(
        .KIND(4), .INDEX(t), .FULL_SET(1'b1),
        .BN(boundary_balance(2 * model_level(t, DN) + SIDE)),
        .BP(boundary_balance(2 * model_level(t, DP) + SIDE)),
        .BM(boundary_balance(2 * model_level(t, DM) + SIDE)), .RELEASE(2017.0 + t * 1500.0),
        .END(END)
    ) c (.CLK(CLK));
  end

  // FULL: codes pinned at either end of each range, clamped sums and codes inside, through the
  // model; the first is released 17 ns after a CLK fall, the longest wait for e0
  for (genvar j = 0; j < (GROUP == 3 ? FULL_RANGE_CASES : 0); j++) begin : full_range
    trim_case #(
        .KIND(5), .INDEX(j), .FULL_SET(1'b1), .BN(full_range_balance(j, DN)),
        .BP(full_range_balance(j, DP)), .BM(full_range_balance(j, DM)),
        .END_N(full_range_code(j, DN)), .END_P(full_range_code(j, DP)),
        .END_M(full_range_code(j, DM)), .CLAMP(full_range_clamp(j)),
        .RELEASE(j == 0 ? 10017.0 : 1017.0 + j * 700.0), .END(END)
    ) c (.CLK(CLK));
  end

  // FULL toggled in reset and through the search: high at e0, then low at e0
  for (genvar j = 0; j < (GROUP == 3 ? FULL_TOGGLES : 0); j++) begin : full_toggle
    trim_case #(
        .KIND(7), .INDEX(j), .FULL_SET(j == 0), .TOGGLE(1300.0 + 700.0 * j),
        .BN(full_range_balance(4, DN)), .BP(full_range_balance(4, DP)),
        .BM(full_range_balance(4, DM)), .ANALOG(1'b0), .RELEASE(9017.0), .END(END)
    ) c (.CLK(CLK));
  end

  // FULL: a reset in each search and in each entry; the second search runs with FULL high or
  // low, and a third of them decide through the model
  for (genvar j = 0; j < (GROUP == 4 ? FULL_RESET_CASES : 0); j++) begin : full_reset
    trim_case #(
        .KIND(6), .INDEX(j), .FULL_SET(1'b1), .FULL_AGAIN(j != 1 && j != 9),
        .BN(full_reset_balance(j, DN)), .BP(full_reset_balance(j, DP)),
        .BM(full_reset_balance(j, DM)), .CLAMP(ANY_CLAMP),
        .ANALOG(j == 0 || j == 2 || j == 5 || j == 7), .RELEASE(3017.0),
        .FALL(full_reset_fall(j)), .LOW(full_reset_low(j)), .END(END)
    ) c (.CLK(CLK));
  end

  // boundaries 0/1 (below) and 63/64 (above) at the bench's step and at the model's own, and a
  // FULL pair through the DN search at the high tap and the swing to the low one
  for (genvar p = 0; p < (GROUP == 1 ? STEP_PAIRS : 0); p++) begin : step
    localparam int I = p == 0 ? 1 : 126;
    localparam int KIND = p < 2 ? 3 : 8;
    trim_case #(
        .KIND(KIND), .INDEX(I), .FULL_SET(p == 2), .BN(boundary_balance(1)),
        .BP(boundary_balance(127)), .BM(boundary_balance(I)), .WHOLE(p < 2), .RELEASE(3017.0),
        .END(END)
    ) coarse (.CLK(CLK));
    trim_case #(
        .KIND(KIND), .INDEX(I), .FULL_SET(p == 2), .BN(boundary_balance(1)),
        .BP(boundary_balance(127)), .BM(boundary_balance(I)), .WHOLE(p < 2), .RELEASE(3017.0),
        .MODEL_DT(0.0), .END(END)
    ) native (.CLK(CLK));

    // compare OUT of the two at every CLK edge of the search
    real worst = 0.0, worst_at = 0.0;
    string pair;
    always @(CLK) begin
      if (native.TRIM === 1'b1 && $abs(coarse.OUT - native.OUT) > worst) begin
        worst = $abs(coarse.OUT - native.OUT);
        worst_at = $realtime;
      end
    end
    initial begin
      pair = "full step pair";
      if (p < 2) pair = $sformatf("boundary %0d/%0d", I / 2, I / 2 + 1);
      #(END);
      checks++;
      $display("%s: OUT at %0.1f ns and at the model's own step differ by %0.3f mV", pair,
               SEARCH_DT, worst * 1.0e3);
      if (worst > STEP_TOLERANCE) begin
        failures++;
        $display("FAIL %s: model step: OUT differs by %0.3f mV at %0.3f us", pair,
                 worst * 1.0e3, worst_at / 1000.0);
      end
    end
  end

  initial begin
    $display("simulating %0d searches side by side to %0.0f us", GROUP == 1 ? 2 * BOUNDARIES +
             RANGE_CASES + 2 * STEP_PAIRS : (GROUP == 2 ? RESET_CASES : (GROUP == 3 ?
             4 * BOUNDARIES + FULL_MODEL_BOUNDARIES + FULL_RANGE_CASES + FULL_TOGGLES :
             FULL_RESET_CASES)), END / 1000.0);
    #(END + 1.0);
    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
