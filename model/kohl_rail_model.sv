// kohl_rail_model: real-number model of the trimmed amplifier
`timescale 1ns / 1ps

module kohl_rail_model #(
    // supply and load (OUT drives RL || CL returned to VDD/2)
    parameter real VDD       = 1.8,
    parameter real RL        = 10e3,
    parameter real CL        = 10e-12,

    // input stage: transconductance to the summing stage's output, its pole, slew current
    parameter real GM1       = 225e-6,    // S, both pairs through the summing stage at VDD/2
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

    // offset, referred to the input (positive moves OUT up)
    parameter real VOS       = 0.0,       // V, before trim, at every common mode

    // divider taps of the searches at the rails
    parameter real VTAP_HIGH = VDD * 11.0 / 12.0,  // V, NMOS pair alone
    parameter real VTAP_LOW  = VDD / 12.0,         // V, PMOS pair alone

    // pair conduction over the common mode: tail current over its value at VDD/2
    parameter real XN        = 0.53,      // V, NMOS pair half on
    parameter real WN        = 0.045,     // V, its turn-on width
    parameter real XP        = 1.22,      // V, PMOS pair half on
    parameter real WP        = 0.05,      // V

    // each pair's transconductance when fully on
    parameter real GN        = GM1 / 2.0, // S
    parameter real GP        = GM1 / 2.0, // S

    // errors as currents into the summing stage (positive moves OUT up)
    parameter real AN        = 0.0,       // A, the NMOS pair's own
    parameter real AP        = 0.0,       // A, the PMOS pair's own
    parameter real S0        = 0.0,       // A, the summing stage's, at every common mode

    // trim units, half the differential current of one code step: the N and P slices carry a
    // share of their own pair's current, the ungated DAC acts at every common mode
    parameter real IUN       = 21e-9,     // A
    parameter real IUP       = 21e-9,     // A
    parameter real IUU       = 21e-9,     // A

    // time step: a tenth of the fastest time constant at every corner or less
    parameter real DT        = 0.2        // ns
) (
    input  real        INP,
    input  real        INM,
    output real        OUT,
    input  logic [6:0] CODEN,
    input  logic [6:0] CODEP,
    input  logic [7:0] CODEU,
    input  logic       HN,
    input  logic       HP,
    input  logic       TRIM,
    input  logic       PRESET,
    input  logic       COMPARE,
    input  logic       TAPH,
    input  logic       TAPL
);

  localparam real VMID = VDD / 2.0;
  localparam real H = DT * 1e-9;                   // s
  localparam real TAU1 = 1.0 / (6.283185307 * FP1);
  localparam real CA = C1 + CF;                    // capacitance matrix of node 1 and OUT
  localparam real CB = C2 + CL + CF;
  localparam real DET = CA * CB - CF * CF;

  real tap, cm;           // divider tap in trim, GP's level (the common mode)
  real rn, rp;            // conduction of the NMOS and PMOS pairs
  real error;             // error current into the summing stage
  real scale;             // input stage transconductance over its value with both pairs on
  real offset;            // input-referred offset at the common mode
  real gm, vid;           // GM after the trim switches, differential input with offset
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

  // turn-on over the common mode: an NMOS device rises with it, a PMOS device falls
  function automatic real rising(input real level, input real x, input real w);
    rising = 1.0 / (1.0 + $exp(clamp(-(level - x) / w, -40.0, 40.0)));
  endfunction

  function automatic real falling(input real level, input real x, input real w);
    falling = 1.0 / (1.0 + $exp(clamp((level - x) / w, -40.0, 40.0)));
  endfunction

  // transconductance of both pairs at a common mode
  function automatic real share(input real level);
    share = rising(level, XN, WN) * GN + falling(level, XP, WP) * GP;
  endfunction

  // units of a slice: 2c - 127, and its half unit to IA (h high) or to IB
  function automatic real slice_units(input logic [6:0] code, input logic half);
    slice_units = 2.0 * $itor(code) - 127.0 + (half ? 0.5 : -0.5);
  endfunction

  // units of the ungated DAC: 2U - 255
  function automatic real ungated_units(input logic [7:0] code);
    ungated_units = 2.0 * $itor(code) - 255.0;
  endfunction

  // place GP at the tap of the search in trim, at INP otherwise
  assign tap = TAPH ? VTAP_HIGH : (TAPL ? VTAP_LOW : VMID);
  assign cm = TRIM ? tap : INP;

  // weigh the pairs by the common mode
  assign rn = rising(cm, XN, WN);
  assign rp = falling(cm, XP, WP);

  // sum the errors, each slice with its own pair, and the ungated DAC, then refer them through
  // both pairs
  assign error = rn * (AN + IUN * slice_units(CODEN, HN)) +
                 rp * (AP + IUP * slice_units(CODEP, HP)) + S0 + IUU * ungated_units(CODEU);
  assign offset = VOS + error / share(cm);
  assign scale = share(cm) / (GN + GP);

  initial begin
    i1 = 0.0;
    v1 = 0.0;
    vout = VMID;
    vc = v1 - vout;
  end

  assign OUT = vout;

  always #(DT) begin
    // close the loop through GM in preset, open it at the tap in compare
    gm = TRIM ? ((PRESET && !COMPARE) ? vout : tap) : INM;
    vid = cm - gm + offset;

    // input stage: limited by the conducting tails, then its pole
    i1 = i1 + H / TAU1 * (scale * ISLEW * steer(GM1 * vid / ISLEW) - i1);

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
