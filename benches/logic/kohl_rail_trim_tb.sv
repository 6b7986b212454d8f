// kohl_rail_trim_tb: trim searches around the amplifier model
`timescale 1ns / 1ps

package kohl_rail_trim_bench;

  // the model's own defaults: every case with a model checks that its model still has them
  localparam real VDD       = 1.8;
  localparam real GM1       = 225e-6;
  localparam real STEP      = 0.4e-3;
  localparam real STEP_N    = 0.3e-3;
  localparam real STEP_P    = 0.3e-3;
  localparam real CODE_ZERO = 63.0;
  localparam real HALF_STEP = 0.5;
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
  localparam real VMID      = VDD / 2.0;
  localparam real VTAP_HIGH = VDD * 11.0 / 12.0;
  localparam real VTAP_LOW  = VDD / 12.0;

  localparam real PERIOD        = 10000.0;   // ns, 100 kHz
  localparam real DONE_MAX      = 100000.0;  // ns from the RST_N rise, FULL low
  localparam real DONE_MAX_FULL = 250000.0;  // ns, FULL high

  // A residual of 0.1 step (40 uV) moves OUT by about 16 mV over the 5 us compare, while the
  // preset settles to within microvolts, so both sides of every level are resolved. At a tap one
  // pair's gm and a 0.3 mV step leave about 6 mV, still far above the preset's error.
  localparam real MARGIN    = 0.1;       // steps either side of a decision level

  // Run the model at 2 ns, 20 times its own step, to keep the bench within minutes. Its explicit
  // step stays stable below twice its fastest time constant (2.4 ns in preset). Two boundaries
  // and a FULL case also run at the model's own step, and OUT of each pair is compared.
  localparam real SEARCH_DT = 2.0;       // ns
  localparam real STEP_TOLERANCE = 1.0e-3;  // V of OUT at each CLK edge

  localparam int  BOUNDARIES = 127;
  localparam int  RANGE_CASES = 17;
  localparam int  RESET_CASES = 10;
  localparam int  FULL_MODEL_BOUNDARIES = 6;
  localparam int  FULL_RANGE_CASES = 8;
  localparam int  FULL_RESET_CASES = 10;
  localparam int  FULL_TOGGLES = 2;

  // the DACs, in the order FULL searches them
  localparam int  DN = 0, DP = 1, DM = 2;

  int checks   = 0;
  int failures = 0;

  // conduction and gating over the common mode, as in the model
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

  function automatic real gating(int dac, real level);
    case (dac)
      DN: return rising(level, XN, WN);
      DP: return falling(level, XP, WP);
      default: return rising(level, XN, WN) * falling(level, XP, WP);
    endcase
  endfunction

  // common mode of each DAC's search
  function automatic real level_of(int dac);
    case (dac)
      DN: return VTAP_HIGH;
      DP: return VTAP_LOW;
      default: return VMID;
    endcase
  endfunction

  // one DAC unit: a code moves the input by the DAC's step at its own common mode
  function automatic real unit_of(int dac);
    real step;
    step = (dac == DN) ? STEP_N : ((dac == DP) ? STEP_P : STEP);
    return step * share(level_of(dac)) / (2.0 * gating(dac, level_of(dac)));
  endfunction

  // current of a DAC at a code (a fraction for a balance), its half step dumped or not
  function automatic real dac_current(int dac, real level, real code, bit dump);
    return gating(dac, level) * unit_of(dac) * 2.0 *
        (code - CODE_ZERO - (dump ? HALF_STEP : 0.0));
  endfunction

  // error current into the summing stage: pairs, summing stage and the three DACs
  function automatic real error_current(real level, real an, real ap, real s0, real code_n,
                                        real code_p, real code_m, bit dump_n, bit dump_p,
                                        bit dump_m);
    return rising(level, XN, WN) * an + falling(level, XP, WP) * ap + s0 +
        dac_current(DN, level, code_n, dump_n) + dac_current(DP, level, code_p, dump_p) +
        dac_current(DM, level, code_m, dump_m);
  endfunction

  // input-referred offset, positive moves OUT up
  function automatic real offset(real level, real vos, real an, real ap, real s0, real code_n,
                                 real code_p, real code_m, bit dump_n, bit dump_p, bit dump_m);
    return vos + error_current(level, an, ap, s0, code_n, code_p, code_m, dump_n, dump_p,
                               dump_m) / share(level);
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
                                   real code_p, real code_m, bit dump_n, bit dump_p,
                                   bit dump_m);
    return offset(level, vos, an, ap, s0, code_n, code_p, code_m, dump_n, dump_p, dump_m) -
        load_current(level) / share(level);
  endfunction

  // DN and DP idle at 64 add this at VDD/2 with FULL low, and the DM search removes it too
  localparam real IDLE_OFFSET = offset(VMID, 0.0, 0.0, 0.0, 0.0, 64.0, 64.0, CODE_ZERO, 1'b0,
                                       1'b0, 1'b0);

  // code nearest to a balance, clamped to the 7-bit range
  function automatic int nearest(real balance);
    if (balance <= 0.0) return 0;
    if (balance >= 127.0) return 127;
    return $rtoi(balance + 0.5);
  endfunction

  // code nearest to balance for an offset at VDD/2, FULL low
  function automatic int nearest_code(real vos);
    return nearest(CODE_ZERO - vos / STEP);
  endfunction

  // Errors that put each FULL search's balance at BN, BP and BM: at its own common mode, with
  // the codes that the earlier searches end at and 64 in the later ones, the DAC searched would
  // cancel the follower's error exactly at its balance code. The three rows are linear in AN, AP
  // and S0; which = DN returns AN, DP returns AP and DM returns S0.
  function automatic real planted_error(int which, real bn, real bp, real bm);
    real a1, b1, y1, a2, b2, y2, a3, b3, y3, det;
    a1 = rising(VTAP_HIGH, XN, WN);
    b1 = falling(VTAP_HIGH, XP, WP);
    y1 = load_current(VTAP_HIGH) -
        error_current(VTAP_HIGH, 0.0, 0.0, 0.0, bn, 64.0, 64.0, 1'b0, 1'b0, 1'b0);
    a2 = rising(VTAP_LOW, XN, WN);
    b2 = falling(VTAP_LOW, XP, WP);
    y2 = load_current(VTAP_LOW) -
        error_current(VTAP_LOW, 0.0, 0.0, 0.0, nearest(bn), bp, 64.0, 1'b0, 1'b0, 1'b0);
    a3 = rising(VMID, XN, WN);
    b3 = falling(VMID, XP, WP);
    y3 = load_current(VMID) -
        error_current(VMID, 0.0, 0.0, 0.0, nearest(bn), nearest(bp), bm, 1'b0, 1'b0, 1'b0);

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

  // levels 0/1, 63/64 and 126/127 in turn
  function automatic int end_level(int k);
    case (k % 3)
      0: return 0;
      1: return 63;
      default: return 126;
    endcase
  endfunction

  // a model parameter equal to the bench's within rounding
  function automatic bit near(real value, real expected);
    return $abs(value - expected) <= 1.0e-9 * $abs(expected);
  endfunction

  // offsets across the trim range and past both ends, in volts, FULL low
  function automatic real range_vos(int j);
    case (j)
      0:  return -0.2;
      1:  return -40.0e-3;
      2:  return -26.2e-3;
      3:  return -63.7 * STEP;
      4:  return -50.25 * STEP;
      5:  return -31.6 * STEP;
      6:  return -20.4 * STEP;
      7:  return -3.3 * STEP;
      8:  return 0.0;
      9:  return 2.6 * STEP;
      10: return 17.8 * STEP;
      11: return 33.3 * STEP;
      12: return 62.2 * STEP;
      13: return 62.7 * STEP;
      14: return 26.2e-3;
      15: return 40.0e-3;
      default: return 0.2;
    endcase
  endfunction

  // mid-search resets, FULL low: offset, release, RST_N fall and how long it stays low (ns)
  function automatic real reset_vos(int j);
    case (j)
      0: return 0.0;
      1: return 10.3e-3;
      2: return -12.7e-3;
      3: return 4.1e-3;
      4: return -20.9e-3;
      5: return 0.67e-3;
      6: return 30.0e-3;
      7: return -25.9e-3;
      8: return -7.9e-3;
      default: return 15.5e-3;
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

  // FULL balances past and near the ends of each range, and inside them
  function automatic real full_range_balance(int j, int dac);
    case (j)
      0: return dac == DN ? -3.0 : (dac == DP ? 140.0 : 63.3);
      1: return dac == DN ? 135.0 : (dac == DP ? -10.0 : -0.2);
      2: return dac == DN ? 1.2 : (dac == DP ? 125.8 : 126.6);
      3: return dac == DN ? 0.7 : (dac == DP ? 126.3 : 0.7);
      4: return dac == DN ? 64.2 : (dac == DP ? -0.4 : 64.0);
      5: return dac == DN ? 127.4 : (dac == DP ? 63.0 : 62.6);
      6: return CODE_ZERO;
      default: return dac == DN ? 38.4 : (dac == DP ? 92.7 : 71.2);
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
    parameter real VOS        = 0.0,   // V at VDD/2, FULL low cases
    parameter real BN         = CODE_ZERO,  // balance codes, FULL cases
    parameter real BP         = CODE_ZERO,
    parameter real BM         = CODE_ZERO,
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

  // FULL cases plant errors through balance codes, and FULL low cases give the offset that the
  // DM search sees at VDD/2
  localparam bit  PLANTED = (KIND >= 4);
  localparam real MODEL_VOS = PLANTED ? 0.0 : VOS - IDLE_OFFSET;
  localparam real AN = PLANTED ? planted_error(DN, BN, BP, BM) : 0.0;
  localparam real AP = PLANTED ? planted_error(DP, BN, BP, BM) : 0.0;
  localparam real S0 = PLANTED ? planted_error(DM, BN, BP, BM) : 0.0;

  typedef enum int {
    MODEL, REFERENCE, RESET_OUT, ENTRY, PHASES, TAPS, TRAJECTORY, FINAL_CODE, SATURATION, HOLD,
    DONE_TIME, PULSES, MID_RESET, COMPLETED, CHECK_KINDS
  } check_t;

  string name;
  bit applies[CHECK_KINDS];
  bit reached[CHECK_KINDS];
  bit failed[CHECK_KINDS];

  logic       RST_N, FULL;
  logic       cmp;
  real        OUT, held;
  logic [6:0] CODEN, CODEP, CODEM;
  logic       TRIM, PRESET, COMPARE, DUMPN, DUMPP, DUMPM, TAPH, TAPL, DONE, SAT;

  kohl_rail_trim search (
      .CLK(CLK), .RST_N(RST_N), .CMP(cmp), .FULL(FULL), .CODEN(CODEN), .CODEP(CODEP),
      .CODEM(CODEM), .TRIM(TRIM), .PRESET(PRESET), .COMPARE(COMPARE), .DUMPN(DUMPN),
      .DUMPP(DUMPP), .DUMPM(DUMPM), .TAPH(TAPH), .TAPL(TAPL), .DONE(DONE), .SAT(SAT)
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
          .INP(VMID), .INM(VMID), .OUT(OUT), .CODEN(CODEN), .CODEP(CODEP), .CODEM(CODEM),
          .TRIM(TRIM), .PRESET(PRESET), .COMPARE(COMPARE), .DUMPN(DUMPN), .DUMPP(DUMPP),
          .DUMPM(DUMPM), .TAPH(TAPH), .TAPL(TAPL)
      );
    end else begin : stepped
      kohl_rail_model #(.VOS(MODEL_VOS), .AN(AN), .AP(AP), .S0(S0)) amp (
          .INP(VMID), .INM(VMID), .OUT(OUT), .CODEN(CODEN), .CODEP(CODEP), .CODEM(CODEM),
          .TRIM(TRIM), .PRESET(PRESET), .COMPARE(COMPARE), .DUMPN(DUMPN), .DUMPP(DUMPP),
          .DUMPM(DUMPM), .TAPH(TAPH), .TAPL(TAPL)
      );
    end

    always @(negedge PRESET) held = OUT;
    always @(posedge CLK) cmp <= (OUT > held);

    // check the model's defaults against the bench's
    initial begin
      #1;
      judge(MODEL, stepped.amp.VDD == VDD && stepped.amp.GM1 == GM1 && stepped.amp.STEP == STEP &&
            stepped.amp.STEP_N == STEP_N && stepped.amp.STEP_P == STEP_P &&
            stepped.amp.CODE_ZERO == CODE_ZERO && stepped.amp.HALF_STEP == HALF_STEP &&
            stepped.amp.XN == XN && stepped.amp.WN == WN && stepped.amp.XP == XP &&
            stepped.amp.WP == WP && stepped.amp.R1 == R1 && stepped.amp.GM2 == GM2 &&
            stepped.amp.GO2 == GO2 && stepped.amp.RL == RL && stepped.amp.XGN == XN &&
            stepped.amp.WGN == WN && stepped.amp.XGP == XP && stepped.amp.WGP == WP &&
            stepped.amp.GN == GN && stepped.amp.GP == GP &&
            near(stepped.amp.VTAP_HIGH, VTAP_HIGH) && near(stepped.amp.VTAP_LOW, VTAP_LOW) &&
            near(stepped.amp.IUN, unit_of(DN)) && near(stepped.amp.IUP, unit_of(DP)) &&
            near(stepped.amp.IUM, unit_of(DM)),
            $sformatf("model STEP %g/%g/%g, IUN/IUP/IUM %g/%g/%g A differ from the bench's",
                      stepped.amp.STEP_N, stepped.amp.STEP_P, stepped.amp.STEP, stepped.amp.IUN,
                      stepped.amp.IUP, stepped.amp.IUM));
    end
  end else begin : ideal_block
    // decide by the sign of the bench's own follower error in the middle of each compare
    logic decision;
    always @(negedge CLK) begin
      #(PERIOD / 4.0);
      decision = residual(TAPH ? VTAP_HIGH : (TAPL ? VTAP_LOW : VMID), MODEL_VOS, AN, AP, S0,
                          CODEN, CODEP, CODEM, DUMPN, DUMPP, DUMPM) > 0.0;
    end
    always @(posedge CLK) cmp <= decision;
  end

  function automatic string outputs();
    return $sformatf({"CODEN %0d CODEP %0d CODEM %0d TRIM %b PRESET %b COMPARE %b DUMP %b%b%b ",
                      "TAP %b%b DONE %b SAT %b"}, CODEN, CODEP, CODEM, TRIM, PRESET, COMPARE,
                     DUMPN, DUMPP, DUMPM, TAPH, TAPL, DONE, SAT);
  endfunction

  function automatic bit at_reset();
    return CODEN === 7'd64 && CODEP === 7'd64 && CODEM === 7'd64 && TRIM === 1'b0 &&
        PRESET === 1'b0 && COMPARE === 1'b0 && DUMPN === 1'b0 && DUMPP === 1'b0 &&
        DUMPM === 1'b0 && TAPH === 1'b0 && TAPL === 1'b0 && DONE === 1'b0 && SAT === 1'b0;
  endfunction

  // reference searches with an ideal comparator, FULL low [0] and high [1]: the code on trial in
  // each decision of each DAC, then the code it ends at
  int reference[2][3][8];
  initial begin : reference_search
    real codes[3];
    logic [6:0] code;
    for (int full = 0; full < 2; full++) begin
      for (int dac = DN; dac <= DM; dac++) begin
        codes[dac] = 64.0;
        for (int i = 0; i < 8; i++) reference[full][dac][i] = 64;
      end
      for (int dac = (full ? DN : DM); dac <= DM; dac++) begin
        code = 7'd64;
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
          reference[full][dac][6-bit_index] = code;
          codes[dac] = code;
          if (residual(level_of(dac), MODEL_VOS, AN, AP, S0, codes[DN], codes[DP], codes[DM],
                       dac == DN, dac == DP, dac == DM) > 0.0)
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
        name = $sformatf("boundary %0d/%0d %s%0.2f step", INDEX / 2, INDEX / 2 + 1,
                         INDEX % 2 ? "+" : "-", MARGIN);
        if (KIND == 3 && MODEL_DT > 0.0) name = {name, $sformatf(", model at %0.1f ns", MODEL_DT)};
        if (KIND == 3 && MODEL_DT == 0.0) name = {name, ", model at its own step"};
      end
      1: name = $sformatf("range %0.2f mV", VOS * 1.0e3);
      2: name = $sformatf("reset %0d", INDEX);
      4: name = $sformatf("full boundary %0d", INDEX);
      5: name = $sformatf("full range %0d", INDEX);
      6: name = $sformatf("full reset %0d", INDEX);
      7: name = $sformatf("full toggle %0d", INDEX);
      default: begin
        name = "full step pair, model at its own step";
        if (MODEL_DT > 0.0) name = $sformatf("full step pair, model at %0.1f ns", MODEL_DT);
      end
    endcase
    if (PLANTED) name = {name, $sformatf(" (balances DN %0.2f DP %0.2f DM %0.2f)", BN, BP, BM)};
    if (!ANALOG) name = {name, ", ideal comparator"};
    applies[MODEL] = ANALOG;
    applies[REFERENCE] = 1'b1;
    applies[RESET_OUT] = 1'b1;
    applies[PULSES] = 1'b1;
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

  // check the reference searches against the codes nearest to balance
  initial begin
    #1;
    if (PLANTED) begin
      judge(REFERENCE, reference[1][DN][7] == nearest(BN) && reference[1][DP][7] == nearest(BP) &&
            reference[1][DM][7] == nearest(BM),
            $sformatf("FULL reference ends at %0d %0d %0d, nearest codes %0d %0d %0d",
                      reference[1][DN][7], reference[1][DP][7], reference[1][DM][7], nearest(BN),
                      nearest(BP), nearest(BM)));
    end else begin
      judge(REFERENCE, reference[0][DM][7] == nearest_code(VOS),
            $sformatf("reference search ends at %0d, nearest code %0d", reference[0][DM][7],
                      nearest_code(VOS)));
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
  int   rises[7];
  bit   done_since_release, final_seen;
  logic [6:0] held_codes[3];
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
    if (RST_N === 1'b1 && position >= 0) begin
      if (position == 0) mode = FULL;
      position++;
    end
  end

  // searches in this run, the DAC searched at a position, and the position of the hold
  function automatic int first_dac();
    return mode ? DN : DM;
  endfunction

  function automatic int hold_position();
    return 8 * (DM - first_dac() + 1) + 1;
  endfunction

  function automatic int dac_at(int at);
    return first_dac() + (at - 1) / 8;
  endfunction

  // expected code of a DAC at a position: 64 before its search, the reference during and after
  function automatic int expected_code(int dac, int at);
    int step;
    if (dac < first_dac() || dac > dac_at(at)) return 64;
    if (at >= hold_position() || dac < dac_at(at)) return reference[mode][dac][7];
    step = (at - 1) % 8;
    return step == 0 ? 64 : reference[mode][dac][step-1];
  endfunction

  function automatic bit codes_are(int at);
    return CODEN === expected_code(DN, at) && CODEP === expected_code(DP, at) &&
        CODEM === expected_code(DM, at);
  endfunction

  function automatic string codes_expected(int at);
    return $sformatf("CODEN %0d CODEP %0d CODEM %0d, expected %0d %0d %0d", CODEN, CODEP, CODEM,
                     expected_code(DN, at), expected_code(DP, at), expected_code(DM, at));
  endfunction

  function automatic bit expected_sat();
    for (int dac = DN; dac <= DM; dac++)
      if (reference[mode][dac][7] == 0 || reference[mode][dac][7] == 127) return 1'b1;
    return 1'b0;
  endfunction

  // Sample every output in the middle of each CLK half period. The extra 0.25 ns keeps the
  // samples off the RST_N edges, which fall on whole nanoseconds.
  always @(CLK) begin
    int dac;
    #(PERIOD / 4.0 + 0.25);
    dac = dac_at(position);
    if (RST_N !== 1'b1 || position <= 0) begin
      judge(RESET_OUT, at_reset(), {"in reset or before e0: ", outputs()});
    end else if (position < hold_position()) begin
      judge(TAPS, TAPH === (dac == DN) && TAPL === (dac == DP),
            $sformatf("search %0d (0 DN, 1 DP, 2 DM): %s", dac, outputs()));
      if ((position - 1) % 8 == 0) begin
        judge(ENTRY, TRIM === 1'b1 && PRESET === 1'b1 && COMPARE === 1'b0 && DUMPN === 1'b0 &&
              DUMPP === 1'b0 && DUMPM === 1'b0 && DONE === 1'b0 && SAT === 1'b0 &&
              codes_are(position), {"entry: ", outputs(), ", ", codes_expected(position)});
      end else begin
        judge(PHASES, TRIM === 1'b1 && DONE === 1'b0 && SAT === 1'b0 && PRESET === CLK &&
              COMPARE === !CLK && DUMPN === (dac == DN && !CLK) &&
              DUMPP === (dac == DP && !CLK) && DUMPM === (dac == DM && !CLK),
              $sformatf("decision %0d, CLK %b: %s", (position - 1) % 8, CLK, outputs()));
        judge(TRAJECTORY, codes_are(position),
              $sformatf("decision %0d: %s", (position - 1) % 8, codes_expected(position)));
      end
    end else begin
      if (!final_seen) begin
        final_seen = 1'b1;
        held_codes = '{CODEN, CODEP, CODEM};
        held_sat = SAT;
        judge(FINAL_CODE, codes_are(position), {"after DONE: ", codes_expected(position)});
        judge(SATURATION, SAT === expected_sat(),
              $sformatf("CODEN %0d CODEP %0d CODEM %0d: SAT %b, expected %b", CODEN, CODEP,
                        CODEM, SAT, expected_sat()));
      end
      judge(HOLD, CODEN === held_codes[DN] && CODEP === held_codes[DP] &&
            CODEM === held_codes[DM] && SAT === held_sat && TRIM === 1'b0 && PRESET === 1'b0 &&
            COMPARE === 1'b0 && DUMPN === 1'b0 && DUMPP === 1'b0 && DUMPM === 1'b0 &&
            TAPH === 1'b0 && TAPL === 1'b0 && DONE === 1'b1, {"after DONE: ", outputs()});
    end
  end

  // count the rises of the phase and tap lines: none in reset or after DONE, zero-delay
  // glitches included
  function automatic void rose(int line, string line_name);
    if (RST_N !== 1'b1 || DONE !== 1'b0) judge(PULSES, 1'b0, {line_name, " rose: ", outputs()});
    else rises[line]++;
  endfunction

  always @(posedge COMPARE) rose(0, "COMPARE");
  always @(posedge PRESET) rose(1, "PRESET");
  always @(posedge DUMPN) rose(2, "DUMPN");
  always @(posedge DUMPP) rose(3, "DUMPP");
  always @(posedge DUMPM) rose(4, "DUMPM");
  always @(posedge TAPH) rose(5, "TAPH");
  always @(posedge TAPL) rose(6, "TAPL");

  // PRESET runs on from the last decision of one FULL search into the next one's entry
  function automatic bit rises_expected();
    if (mode)
      return rises[0] == 21 && rises[1] == 22 && rises[2] == 7 && rises[3] == 7 &&
          rises[4] == 7 && rises[5] == 1 && rises[6] == 1;
    return rises[0] == 7 && rises[1] == 8 && rises[2] == 0 && rises[3] == 0 && rises[4] == 7 &&
        rises[5] == 0 && rises[6] == 0;
  endfunction

  always @(posedge DONE) begin
    done_since_release = 1'b1;
    judge(DONE_TIME, position == hold_position() &&
          $realtime - released_at <= (mode ? DONE_MAX_FULL : DONE_MAX),
          $sformatf("FULL %b: DONE rose %0.3f us after RST_N at CLK fall %0d", mode,
                    ($realtime - released_at) / 1000.0, position - 1));
    judge(PULSES, rises_expected(),
          $sformatf({"FULL %b: rises of COMPARE %0d PRESET %0d DUMPN %0d DUMPP %0d DUMPM %0d ",
                     "TAPH %0d TAPL %0d before DONE"}, mode, rises[0], rises[1], rises[2],
                    rises[3], rises[4], rises[5], rises[6]));
  end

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

  // the offset MARGIN above (odd) or below (even) the level between codes i / 2 and i / 2 + 1
  function automatic real boundary_vos(int i);
    return (CODE_ZERO + 0.5 - (i / 2 + 1) + (i % 2 ? MARGIN : -MARGIN)) * STEP;
  endfunction

  // FULL low: every level, the range and the mid-search resets, as before FULL
  for (genvar i = 0; i < (GROUP == 1 ? 2 * BOUNDARIES : 0); i++) begin : boundary
    trim_case #(
        .KIND(0), .INDEX(i), .VOS(boundary_vos(i)), .RELEASE(1017.0 + (i * 3001) % 8900),
        .END(END)
    ) c (.CLK(CLK));
  end

  for (genvar j = 0; j < (GROUP == 1 ? RANGE_CASES : 0); j++) begin : range
    trim_case #(
        .KIND(1), .INDEX(j), .VOS(range_vos(j)), .RELEASE(1017.0 + (j * 3001 + 500) % 8900),
        .END(END)
    ) c (.CLK(CLK));
  end

  for (genvar j = 0; j < (GROUP == 2 ? RESET_CASES : 0); j++) begin : reset
    trim_case #(
        .KIND(2), .INDEX(j), .VOS(reset_vos(j)), .RELEASE(reset_release(j)),
        .FALL(reset_fall(j)), .LOW(reset_low(j)), .END(END)
    ) c (.CLK(CLK));
  end

  // FULL: every level of each search against the ideal comparator, each case on three levels,
  // one a search; the levels of DP and DM run through every one in a shuffled order
  for (genvar i = 0; i < (GROUP == 3 ? 2 * BOUNDARIES : 0); i++) begin : full_boundary
    trim_case #(
        .KIND(4), .INDEX(i), .FULL_SET(1'b1), .BN(boundary_balance(i)),
        .BP(boundary_balance((37 * i + 11) % (2 * BOUNDARIES))),
        .BM(boundary_balance((101 * i + 200) % (2 * BOUNDARIES))), .ANALOG(1'b0),
        .RELEASE(1017.0 + (i * 3001) % 18900), .END(END)
    ) c (.CLK(CLK));
  end

  // FULL: both sides of the levels 0/1, 63/64 and 126/127 of each search through the model
  for (genvar t = 0; t < (GROUP == 3 ? FULL_MODEL_BOUNDARIES : 0); t++) begin : full_model
    localparam int SIDE = t < 3 ? 1 : 0;
    trim_case #(
        .KIND(4), .INDEX(t), .FULL_SET(1'b1), .BN(boundary_balance(2 * end_level(t) + SIDE)),
        .BP(boundary_balance(2 * end_level(t + 1) + SIDE)),
        .BM(boundary_balance(2 * end_level(t + 2) + SIDE)), .RELEASE(2017.0 + t * 1500.0),
        .END(END)
    ) c (.CLK(CLK));
  end

  // FULL: codes pinned at either end of each range, and inside it, through the model; the
  // first is released 17 ns after a CLK fall, the longest wait for e0
  for (genvar j = 0; j < (GROUP == 3 ? FULL_RANGE_CASES : 0); j++) begin : full_range
    trim_case #(
        .KIND(5), .INDEX(j), .FULL_SET(1'b1), .BN(full_range_balance(j, DN)),
        .BP(full_range_balance(j, DP)), .BM(full_range_balance(j, DM)),
        .RELEASE(j == 0 ? 10017.0 : 1017.0 + j * 1100.0), .END(END)
    ) c (.CLK(CLK));
  end

  // FULL toggled in reset and through the search: high at e0, then low at e0
  for (genvar j = 0; j < (GROUP == 3 ? FULL_TOGGLES : 0); j++) begin : full_toggle
    trim_case #(
        .KIND(7), .INDEX(j), .FULL_SET(j == 0), .TOGGLE(1300.0 + 700.0 * j),
        .BN(full_range_balance(7, DN)), .BP(full_range_balance(7, DP)),
        .BM(full_range_balance(7, DM)), .ANALOG(1'b0), .RELEASE(9017.0), .END(END)
    ) c (.CLK(CLK));
  end

  // FULL: a reset in each search and in each entry; the second search runs with FULL high or
  // low, and a third of them decide through the model
  for (genvar j = 0; j < (GROUP == 4 ? FULL_RESET_CASES : 0); j++) begin : full_reset
    trim_case #(
        .KIND(6), .INDEX(j), .FULL_SET(1'b1), .FULL_AGAIN(j != 1 && j != 9),
        .BN(full_reset_balance(j, DN)), .BP(full_reset_balance(j, DP)),
        .BM(full_reset_balance(j, DM)), .ANALOG(j == 0 || j == 2 || j == 5 || j == 7),
        .RELEASE(3017.0), .FALL(full_reset_fall(j)), .LOW(full_reset_low(j)), .END(END)
    ) c (.CLK(CLK));
  end

  // boundaries 0/1 (above) and 63/64 (below) at the bench's step and at the model's own, and a
  // FULL pair through the DN search at the high tap and the swing to the low one
  for (genvar p = 0; p < (GROUP == 1 ? STEP_PAIRS : 0); p++) begin : step
    localparam int I = p == 0 ? 1 : 126;
    localparam int KIND = p < 2 ? 3 : 8;
    trim_case #(
        .KIND(KIND), .INDEX(I), .VOS(boundary_vos(I)), .FULL_SET(p == 2),
        .BN(boundary_balance(1)), .BP(boundary_balance(252)), .BM(boundary_balance(126)),
        .WHOLE(p < 2), .RELEASE(3017.0), .END(END)
    ) coarse (.CLK(CLK));
    trim_case #(
        .KIND(KIND), .INDEX(I), .VOS(boundary_vos(I)), .FULL_SET(p == 2),
        .BN(boundary_balance(1)), .BP(boundary_balance(252)), .BM(boundary_balance(126)),
        .WHOLE(p < 2), .RELEASE(3017.0), .MODEL_DT(0.0), .END(END)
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
             2 * BOUNDARIES + FULL_MODEL_BOUNDARIES + FULL_RANGE_CASES + FULL_TOGGLES :
             FULL_RESET_CASES)), END / 1000.0);
    #(END + 1.0);
    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
