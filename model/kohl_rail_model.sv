// kohl_rail_model: real-number model of the trimmed amplifier
`timescale 1ns / 1ps

module kohl_rail_model #(
    // supply and load (OUT drives RL || CL returned to VDD/2)
    parameter real VDD       = 1.8,
    parameter real RL        = 10e3,
    parameter real CL        = 10e-12,

    // input stage: transconductance to the summing stage's output, its pole, slew current
    parameter real GM1       = 225e-6,    // S, both pairs through the summing stage
    parameter real FP1       = 50e6,      // Hz, folding-node and mirror pole
    parameter real ISLEW     = 24e-6,     // A, both tails fully steered

    // summing stage output node (NC and ND, moving together)
    parameter real R1        = 5e6,       // Ohm
    parameter real C1        = 1.2e-12,   // F, summing stage and output gates
    parameter real V1_LOW    = -0.54,     // V, the node's reach below its quiescent point
    parameter real V1_HIGH   = 0.63,      // V, and above it

    // Miller branches (both together) and the output devices' own feedback capacitance
    parameter real CC        = 2.63e-12,  // F
    parameter real RZ        = 4.1e3,     // Ohm
    parameter real CF        = 0.02e-12,  // F

    // output devices
    parameter real GM2       = 1.94e-3,   // S, both output devices
    parameter real GO2       = 19e-6,     // S
    parameter real C2        = 0.09e-12,  // F, OUT's own, the load's CL comes on top
    parameter real ISOURCE   = 1.4e-3,    // A, largest current pushed into OUT
    parameter real ISINK     = 3.6e-3,    // A, largest current pulled from OUT
    parameter real VOH       = 1.78,      // V, highest OUT into RL
    parameter real VOL       = 0.008,     // V, lowest OUT into RL

    // offset and trim DAC, referred to the input
    parameter real VOS       = 0.0,       // V, before trim (positive moves OUT up)
    parameter real STEP      = 0.4e-3,    // V a code
    parameter real CODE_ZERO = 63.0,      // code at which the held DAC adds nothing
    parameter real HALF_STEP = 0.5,       // steps taken off in compare

    // time step: a tenth of the fastest time constant at every corner or less
    parameter real DT        = 0.1        // ns
) (
    input  real        INP,
    input  real        INM,
    output real        OUT,
    input  logic [6:0] CODE,
    input  logic       TRIM,
    input  logic       PRESET,
    input  logic       COMPARE
);

  localparam real VMID = VDD / 2.0;
  localparam real H = DT * 1e-9;                   // s
  localparam real TAU1 = 1.0 / (6.283185307 * FP1);
  localparam real CA = C1 + CF;                    // capacitance matrix of node 1 and OUT
  localparam real CB = C2 + CL + CF;
  localparam real DET = CA * CB - CF * CF;

  real gp, gm, vid;       // inputs after the trim switches, differential input with offset
  real i1;                // input stage current into node 1 (after its pole)
  real v1;                // node 1, from its quiescent point
  real vc;                // across the Miller capacitors
  real ic;                // Miller branch current, node 1 to OUT
  real iout;              // output devices' current into OUT
  real f1, f2, dv1, dout;
  real vout;

  function automatic real clamp(input real x, input real low, input real high);
    clamp = (x < low) ? low : ((x > high) ? high : x);
  endfunction

  // tanh for the input stage's steering
  function automatic real steer(input real x);
    real e;
    e = $exp(2.0 * clamp(x, -20.0, 20.0));
    steer = (e - 1.0) / (e + 1.0);
  endfunction

  initial begin
    i1 = 0.0;
    v1 = 0.0;
    vout = VMID;
    vc = v1 - vout;
  end

  assign OUT = vout;

  always #(DT) begin
    // route the inputs as the trim switches do
    gp = TRIM ? VMID : INP;
    gm = TRIM ? (PRESET ? vout : VMID) : INM;
    vid = gp - gm + VOS + STEP * ($itor(CODE) - CODE_ZERO - (COMPARE ? HALF_STEP : 0.0));

    // input stage: limited by the tails, then its pole
    i1 = i1 + H / TAU1 * (ISLEW * steer(GM1 * vid / ISLEW) - i1);

    // Miller branch and output devices
    ic = (v1 - vc - vout) / RZ;
    iout = clamp(-GM2 * v1, -ISINK, ISOURCE);

    // node equations: C dv/dt = f, with CF coupling node 1 and OUT
    f1 = -i1 - v1 / R1 - ic;
    f2 = iout + ic - (vout - VMID) * (GO2 + 1.0 / RL);
    dv1 = (CB * f1 + CF * f2) / DET;
    dout = (CF * f1 + CA * f2) / DET;

    // step forward, within the nodes' reach
    vc = vc + H * ic / CC;
    v1 = clamp(v1 + H * dv1, V1_LOW, V1_HIGH);
    vout = clamp(vout + H * dout, VOL, VOH);
  end

endmodule
