// kohl_rail_trim_tb: trim search around the amplifier model
`timescale 1ns / 1ps

package kohl_rail_trim_bench;

  // the model's own defaults: every case checks that its model still has them
  localparam real VDD       = 1.8;
  localparam real STEP      = 0.4e-3;
  localparam real CODE_ZERO = 63.0;

  localparam real PERIOD    = 10000.0;   // ns, 100 kHz
  localparam real DONE_MAX  = 100000.0;  // ns from the RST_N rise

  // A residual of 0.1 step (40 uV) moves OUT by about 16 mV over the 5 us compare, while the
  // preset settles to within microvolts, so both sides of every level are resolved.
  localparam real MARGIN    = 0.1;       // steps either side of a decision level

  // Run the model at 2 ns, 20 times its own step, to keep the bench within minutes. Its explicit
  // step stays stable below twice its fastest time constant (2.4 ns in preset). Two boundaries
  // also run at the model's own step, and OUT of the two is compared.
  localparam real SEARCH_DT = 2.0;       // ns
  localparam real STEP_TOLERANCE = 1.0e-3;  // V of OUT at each CLK edge

  localparam int  BOUNDARIES = 127;
  localparam int  RANGE_CASES = 17;
  localparam int  RESET_CASES = 10;

  int checks   = 0;
  int failures = 0;

  // code nearest to balance, clamped to the 7-bit range
  function automatic int nearest_code(real vos);
    real c;
    c = CODE_ZERO - vos / STEP;
    if (c <= 0.0) return 0;
    if (c >= 127.0) return 127;
    return $rtoi(c + 0.5);
  endfunction

  // offsets across the trim range and past both ends, in volts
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

  // mid-search resets: offset, release, RST_N fall and how long it stays low (ns)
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

endpackage

module trim_case
  import kohl_rail_trim_bench::*;
#(
    parameter int  KIND      = 0,     // 0 boundary, 1 range, 2 reset, 3 boundary of a step pair
    parameter int  INDEX     = 0,
    parameter real VOS       = 0.0,
    parameter real RELEASE   = 1017.0,  // ns; 0 holds RST_N low throughout
    parameter real FALL      = 0.0,     // ns of a second RST_N fall; 0 for none
    parameter real LOW       = 0.0,     // ns that RST_N stays low after it
    parameter real MODEL_DT  = SEARCH_DT,  // ns; 0 keeps the model's own step
    parameter real END       = 110000.0
) (
    input logic CLK
);

  localparam int EXPECTED     = nearest_code(VOS);
  localparam bit EXPECTED_SAT = (EXPECTED == 0) || (EXPECTED == 127);

  typedef enum int {
    MODEL, RESET_OUT, ENTRY, PHASES, TRAJECTORY, FINAL_CODE, SATURATION, HOLD, DONE_TIME, PULSES,
    MID_RESET, COMPLETED, CHECK_KINDS
  } check_t;

  string name;
  bit applies[CHECK_KINDS];
  bit reached[CHECK_KINDS];
  bit failed[CHECK_KINDS];

  logic       RST_N;
  logic       cmp;
  real        OUT, held;
  logic [6:0] CODE;
  logic       TRIM, PRESET, COMPARE, DONE, SAT;

  kohl_rail_trim search (
      .CLK(CLK), .RST_N(RST_N), .CMP(cmp), .CODE(CODE), .TRIM(TRIM), .PRESET(PRESET),
      .COMPARE(COMPARE), .DONE(DONE), .SAT(SAT)
  );

  if (MODEL_DT > 0.0) begin : amp_block
    kohl_rail_model #(.VOS(VOS), .DT(MODEL_DT)) amp (
        .INP(VDD / 2.0), .INM(VDD / 2.0), .OUT(OUT), .CODE(CODE), .TRIM(TRIM),
        .PRESET(PRESET), .COMPARE(COMPARE)
    );
  end else begin : amp_block
    kohl_rail_model #(.VOS(VOS)) amp (
        .INP(VDD / 2.0), .INM(VDD / 2.0), .OUT(OUT), .CODE(CODE), .TRIM(TRIM),
        .PRESET(PRESET), .COMPARE(COMPARE)
    );
  end

  // decision path: OUT stored at the end of preset, compared on the CLK rise
  always @(negedge PRESET) held = OUT;
  always @(posedge CLK) cmp <= (OUT > held);

  // record one check; only its first miss is printed
  function automatic void judge(check_t kind, bit ok, string detail);
    reached[kind] = 1'b1;
    if (!ok && !failed[kind]) begin
      failed[kind] = 1'b1;
      $display("FAIL %s: %s: %s at %0.3f us", name, kind.name(), detail, $realtime / 1000.0);
    end
  endfunction

  function automatic string outputs();
    return $sformatf("CODE %0d TRIM %b PRESET %b COMPARE %b DONE %b SAT %b", CODE, TRIM, PRESET,
                     COMPARE, DONE, SAT);
  endfunction

  function automatic bit at_reset();
    return CODE === 7'd64 && TRIM === 1'b0 && PRESET === 1'b0 && COMPARE === 1'b0 &&
        DONE === 1'b0 && SAT === 1'b0;
  endfunction

  // reference search with an ideal comparator: the code on trial in each decision
  logic [6:0] trajectory[8];
  initial begin : reference
    logic [6:0] code;
    code = 7'd64;
    for (int bit_index = 6; bit_index >= 0; bit_index--) begin
      trajectory[6 - bit_index] = code;
      if (VOS + STEP * (code - CODE_ZERO - 0.5) > 0.0) code[bit_index] = 1'b0;
      if (bit_index > 0) code[bit_index-1] = 1'b1;
    end
    trajectory[7] = code;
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
      default: name = $sformatf("reset %0d", INDEX);
    endcase
    applies[MODEL] = 1'b1;
    applies[RESET_OUT] = 1'b1;
    applies[PULSES] = 1'b1;
    if (RELEASE > 0.0) begin
      applies[ENTRY] = 1'b1;
      applies[PHASES] = 1'b1;
      applies[TRAJECTORY] = 1'b1;
      applies[FINAL_CODE] = 1'b1;
      applies[SATURATION] = 1'b1;
      applies[HOLD] = 1'b1;
      applies[DONE_TIME] = 1'b1;
      applies[COMPLETED] = 1'b1;
    end
    if (FALL > 0.0) applies[MID_RESET] = 1'b1;
  end

  // check the model's defaults against the bench's
  initial begin
    #1;
    judge(MODEL, amp_block.amp.STEP == STEP && amp_block.amp.CODE_ZERO == CODE_ZERO &&
          amp_block.amp.VDD == VDD,
          $sformatf("model STEP %g CODE_ZERO %g VDD %g differ from the bench's", amp_block.amp.STEP,
                    amp_block.amp.CODE_ZERO, amp_block.amp.VDD));
    if (trajectory[7] != EXPECTED)
      judge(FINAL_CODE, 1'b0, $sformatf("reference search ends at %0d, nearest code %0d",
                                        trajectory[7], EXPECTED));
  end

  // drive RST_N: low from 1 ns (a real edge), released, optionally reset once more
  initial begin
    #1 RST_N = 1'b0;
    if (RELEASE > 0.0) begin
      #(RELEASE - 1.0) RST_N = 1'b1;
      if (FALL > 0.0) begin
        #(FALL - RELEASE) RST_N = 1'b0;
        #(LOW) RST_N = 1'b1;
      end
    end
  end

  // position in the search: CLK falls since the last RST_N rise, -1 in reset
  int   position = -1;
  real  released_at = 0.0;
  int   compare_pulses, preset_pulses;
  bit   done_since_release, final_seen;
  logic [6:0] held_code;
  logic       held_sat;

  always @(posedge RST_N) begin
    position = 0;
    released_at = $realtime;
    compare_pulses = 0;
    preset_pulses = 0;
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

  always @(negedge CLK) if (RST_N === 1'b1 && position >= 0) position++;

  // Sample every output in the middle of each CLK half period. The extra 0.25 ns keeps the
  // samples off the RST_N edges, which fall on whole nanoseconds.
  always @(CLK) begin
    #(PERIOD / 4.0 + 0.25);
    if (RST_N !== 1'b1 || position <= 0) begin
      judge(RESET_OUT, at_reset(), {"in reset or before e0: ", outputs()});
    end else if (position == 1) begin
      judge(ENTRY, CODE === 7'd64 && TRIM === 1'b1 && PRESET === 1'b1 && COMPARE === 1'b0 &&
            DONE === 1'b0 && SAT === 1'b0, {"entry: ", outputs()});
    end else if (position <= 8) begin
      judge(PHASES, TRIM === 1'b1 && DONE === 1'b0 && SAT === 1'b0 && PRESET === CLK &&
            COMPARE === !CLK, $sformatf("decision %0d, CLK %b: %s", position - 1, CLK, outputs()));
      judge(TRAJECTORY, CODE === trajectory[position-2],
            $sformatf("decision %0d: CODE %0d, expected %0d", position - 1, CODE,
                      trajectory[position-2]));
    end else begin
      if (!final_seen) begin
        final_seen = 1'b1;
        held_code = CODE;
        held_sat = SAT;
        judge(FINAL_CODE, CODE === EXPECTED,
              $sformatf("VOS %0.4f mV: CODE %0d, expected %0d", VOS * 1.0e3, CODE, EXPECTED));
        judge(SATURATION, SAT === EXPECTED_SAT,
              $sformatf("CODE %0d: SAT %b, expected %b", CODE, SAT, EXPECTED_SAT));
      end
      judge(HOLD, CODE === held_code && SAT === held_sat && TRIM === 1'b0 && PRESET === 1'b0 &&
            COMPARE === 1'b0 && DONE === 1'b1, {"after e8: ", outputs()});
    end
  end

  // count phase pulses: none in reset or after DONE, zero-delay glitches included
  always @(posedge COMPARE) begin
    if (RST_N !== 1'b1 || DONE !== 1'b0) judge(PULSES, 1'b0, {"COMPARE rose: ", outputs()});
    else compare_pulses++;
  end

  always @(posedge PRESET) begin
    if (RST_N !== 1'b1 || DONE !== 1'b0) judge(PULSES, 1'b0, {"PRESET rose: ", outputs()});
    else preset_pulses++;
  end

  always @(posedge DONE) begin
    done_since_release = 1'b1;
    judge(DONE_TIME, position == 9 && $realtime - released_at <= DONE_MAX,
          $sformatf("DONE rose %0.3f us after RST_N at CLK fall %0d", ($realtime - released_at) /
                                                                       1000.0, position - 1));
    judge(PULSES, compare_pulses == 7 && preset_pulses == 8,
          $sformatf("%0d compare and %0d preset pulses before DONE", compare_pulses,
                    preset_pulses));
  end

  // close the case: every check that applies must have been reached and met
  initial begin
    #(END);
    if (!failed[PULSES]) reached[PULSES] = 1'b1;
    if (RELEASE > 0.0) judge(COMPLETED, done_since_release, "no DONE after the last RST_N rise");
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

  // 1: boundaries, range and model step; 2: resets; 0: both
  parameter int GROUP = 0;

  // Group 1 releases every search before the first CLK fall, so each is over by 90 us. The
  // resets need two searches each.
  localparam bit SEARCHES = (GROUP != 2);
  localparam bit RESETS = (GROUP != 1);
  localparam real END = RESETS ? 205000.0 : 100000.0;
  localparam int STEP_PAIRS = 2;

  logic CLK = 1'b0;
  always #(PERIOD / 2.0) CLK = ~CLK;

  // the offset MARGIN above (odd) or below (even) the level between codes i / 2 and i / 2 + 1
  function automatic real boundary_vos(int i);
    return (CODE_ZERO + 0.5 - (i / 2 + 1) + (i % 2 ? MARGIN : -MARGIN)) * STEP;
  endfunction

  for (genvar i = 0; i < (SEARCHES ? 2 * BOUNDARIES : 0); i++) begin : boundary
    trim_case #(
        .KIND(0), .INDEX(i), .VOS(boundary_vos(i)), .RELEASE(1017.0 + (i * 3001) % 8900),
        .END(END)
    ) c (.CLK(CLK));
  end

  for (genvar j = 0; j < (SEARCHES ? RANGE_CASES : 0); j++) begin : range
    trim_case #(
        .KIND(1), .INDEX(j), .VOS(range_vos(j)), .RELEASE(1017.0 + (j * 3001 + 500) % 8900),
        .END(END)
    ) c (.CLK(CLK));
  end

  for (genvar j = 0; j < (RESETS ? RESET_CASES : 0); j++) begin : reset
    trim_case #(
        .KIND(2), .INDEX(j), .VOS(reset_vos(j)), .RELEASE(reset_release(j)),
        .FALL(reset_fall(j)), .LOW(reset_low(j)), .END(END)
    ) c (.CLK(CLK));
  end

  // boundaries 0/1 (above) and 63/64 (below) at the bench's step and at the model's own
  for (genvar p = 0; p < (SEARCHES ? STEP_PAIRS : 0); p++) begin : step
    localparam int I = p == 0 ? 1 : 126;
    trim_case #(.KIND(3), .INDEX(I), .VOS(boundary_vos(I)), .RELEASE(3017.0), .END(END)) coarse (
        .CLK(CLK)
    );
    trim_case #(
        .KIND(3), .INDEX(I), .VOS(boundary_vos(I)), .RELEASE(3017.0), .MODEL_DT(0.0), .END(END)
    ) native (.CLK(CLK));

    // compare OUT of the two at every CLK edge of the search
    real worst = 0.0, worst_at = 0.0;
    always @(CLK) begin
      if (native.TRIM === 1'b1 && $abs(coarse.OUT - native.OUT) > worst) begin
        worst = $abs(coarse.OUT - native.OUT);
        worst_at = $realtime;
      end
    end
    initial begin
      #(END);
      checks++;
      $display("boundary %0d/%0d: OUT at %0.1f ns and at the model's own step differ by %0.3f mV",
               I / 2, I / 2 + 1, SEARCH_DT, worst * 1.0e3);
      if (worst > STEP_TOLERANCE) begin
        failures++;
        $display("FAIL boundary %0d/%0d: model step: OUT differs by %0.3f mV at %0.3f us", I / 2,
                 I / 2 + 1, worst * 1.0e3, worst_at / 1000.0);
      end
    end
  end

  initial begin
    $display("simulating %0d searches side by side to %0.0f us", (SEARCHES ? 2 * BOUNDARIES +
             RANGE_CASES : 0) + (RESETS ? RESET_CASES : 0) + (SEARCHES ? 2 * STEP_PAIRS : 0),
             END / 1000.0);
    #(END + 1.0);
    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
