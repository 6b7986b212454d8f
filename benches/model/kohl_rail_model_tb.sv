// kohl_rail_model_tb: follower step and open-loop gain of the model
`timescale 1ns / 1ps

module kohl_rail_model_tb;

  parameter real VDD = 1.8;
  parameter real GM1 = 225e-6;
  parameter real FP1 = 50e6;
  parameter real ISLEW = 24e-6;
  parameter real R1 = 5e6;
  parameter real C1 = 1.2e-12;
  parameter real V1_LOW = -0.54;
  parameter real V1_HIGH = 0.63;
  parameter real CC = 2.63e-12;
  parameter real RZ = 4.1e3;
  parameter real CF = 0.02e-12;
  parameter real GM2 = 1.94e-3;
  parameter real GO2 = 19e-6;
  parameter real C2 = 0.09e-12;
  parameter real ISOURCE = 1.4e-3;
  parameter real ISINK = 3.6e-3;
  parameter real VOH = 1.78;
  parameter real VOL = 0.008;
  parameter real XN = 0.53;
  parameter real WN = 0.045;
  parameter real XP = 1.22;
  parameter real WP = 0.05;
  parameter real GN = 112.5e-6;
  parameter real GP = 112.5e-6;

  real inp, inm, out;
  real freq, amplitude, t0, phase, in_phase, quadrature, gain;
  integer file, cycles, settle_cycles;
  string mode, path;

  // Hold the trim at codes that cancel with the model's equal units: each slice's half unit
  // against one unit of the ungated DAC. Any other code would start the open-loop run at a rail.
  kohl_rail_model #(
      .VDD(VDD), .GM1(GM1), .FP1(FP1), .ISLEW(ISLEW), .R1(R1), .C1(C1), .V1_LOW(V1_LOW),
      .V1_HIGH(V1_HIGH), .CC(CC), .RZ(RZ), .CF(CF), .GM2(GM2), .GO2(GO2), .C2(C2),
      .ISOURCE(ISOURCE), .ISINK(ISINK), .VOH(VOH), .VOL(VOL), .XN(XN), .WN(WN), .XP(XP),
      .WP(WP), .GN(GN), .GP(GP)
  ) dut (
      .INP(inp), .INM(inm), .OUT(out), .CODEN(7'd64), .CODEP(7'd64), .CODEU(8'd127),
      .HN(1'b0), .HP(1'b0), .TRIM(1'b0), .PRESET(1'b0), .COMPARE(1'b0), .TAPH(1'b0), .TAPL(1'b0)
  );

  // close the loop for the step
  always @(out) if (mode == "step") inm = out;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=step|gain");

    // follower step: VDD/2 - 0.25 V to VDD/2 + 0.25 V at 5 us and back at 10 us
    if (mode == "step") begin
      if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
      file = $fopen(path, "w");
      if (file == 0) $fatal(1, "cannot write %s", path);
      inp = VDD / 2.0 - 0.25;
      inm = VDD / 2.0;
      fork
        begin
          #5000 inp = VDD / 2.0 + 0.25;
          #5000 inp = VDD / 2.0 - 0.25;
        end
        begin
          repeat (15000) begin
            $fdisplay(file, "%0.3f %0.9f %0.9f", $realtime, inp, out);
            #1;
          end
        end
      join
      $fclose(file);
      $display("step written to %s", path);
    end

    // open-loop gain at one frequency: a sine into INP, OUT read by correlation
    else if (mode == "gain") begin
      if (!$value$plusargs("freq=%f", freq)) $fatal(1, "no +freq=HZ");
      amplitude = 1e-3;
      settle_cycles = 40;
      cycles = 40;
      inm = VDD / 2.0;
      inp = VDD / 2.0;
      in_phase = 0.0;
      quadrature = 0.0;
      t0 = $realtime;
      while ($realtime - t0 < (settle_cycles + cycles) * 1e9 / freq) begin
        phase = 6.283185307 * freq * ($realtime - t0) * 1e-9;
        inp = VDD / 2.0 + amplitude * $sin(phase);
        if ($realtime - t0 >= settle_cycles * 1e9 / freq) begin
          in_phase = in_phase + (out - VDD / 2.0) * $sin(phase);
          quadrature = quadrature + (out - VDD / 2.0) * $cos(phase);
        end
        #(dut.DT);
      end
      gain = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) /
             (amplitude * cycles * 1e9 / freq / dut.DT);
      $display("gain = %0.6e", gain);
    end
    else $fatal(1, "unknown mode %s", mode);
    $finish;
  end

endmodule
