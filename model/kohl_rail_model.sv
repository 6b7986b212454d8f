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

    // offset and trim DACs, referred to the input (positive moves OUT up)
    parameter real VOS       = 0.0,       // V, before trim, at every common mode
    parameter real STEP      = 0.4e-3,    // V a code of DM at VDD/2
    parameter real STEP_N    = 0.3e-3,    // V a code of DN at the high tap, NMOS pair alone
    parameter real STEP_P    = 0.3e-3,    // V a code of DP at the low tap, PMOS pair alone
    parameter real CODE_ZERO = 63.0,      // code at which a held DAC adds nothing
    parameter real HALF_STEP = 0.5,       // steps taken off by a DAC's dump

    // divider taps of the searches at the rails
    parameter real VTAP_HIGH = VDD * 11.0 / 12.0,  // V, NMOS pair alone
    parameter real VTAP_LOW  = VDD / 12.0,         // V, PMOS pair alone

    // pair conduction over the common mode: tail current over its value at VDD/2
    parameter real XN        = 0.53,      // V, NMOS pair half on
    parameter real WN        = 0.045,     // V, its turn-on width
    parameter real XP        = 1.22,      // V, PMOS pair half on
    parameter real WP        = 0.05,      // V

    // gating of the corrections: the gating devices copy their pair's tail
    parameter real XGN       = XN,        // V, DN and DM half passed by the NMOS gate
    parameter real WGN       = WN,        // V
    parameter real XGP       = XP,        // V, DP and DM half passed by the PMOS gate
    parameter real WGP       = WP,        // V

    // each pair's transconductance when fully on
    parameter real GN        = GM1 / 2.0, // S
    parameter real GP        = GM1 / 2.0, // S

    // errors as currents into the summing stage (positive moves OUT up)
    parameter real AN        = 0.0,       // A, the NMOS pair's own
    parameter real AP        = 0.0,       // A, the PMOS pair's own
    parameter real S0        = 0.0,       // A, the summing stage's, at every common mode

    // one DAC unit, half a code: a code moves the input by its step at its own common mode
    parameter real IUN       = STEP_N * share(VTAP_HIGH) / (2.0 * rising(VTAP_HIGH, XGN, WGN)),
    parameter real IUP       = STEP_P * share(VTAP_LOW) / (2.0 * falling(VTAP_LOW, XGP, WGP)),
    parameter real IUM       = STEP * share(VDD / 2.0) /
                               (2.0 * rising(VDD / 2.0, XGN, WGN) * falling(VDD / 2.0, XGP, WGP)),

    // time step: a tenth of the fastest time constant at every corner or less
    parameter real DT        = 0.1        // ns
) (
    input  real        INP,
    input  real        INM,
    output real        OUT,
    input  logic [6:0] CODEN,
    input  logic [6:0] CODEP,
    input  logic [6:0] CODEM,
    input  logic       TRIM,
    input  logic       PRESET,
    input  logic       COMPARE,
    input  logic       DUMPN,
    input  logic       DUMPP,
    input  logic       DUMPM,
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
  real gate_n, gate_p;    // gating of DN and DP, both in series for DM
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

  // units of a DAC: 2c - 126 held, one less while its half step is dumped
  function automatic real units(input logic [6:0] code, input logic dump);
    units = 2.0 * ($itor(code) - CODE_ZERO - (dump ? HALF_STEP : 0.0));
  endfunction

  // place GP at the tap of the search in trim, at INP otherwise
  assign tap = TAPH ? VTAP_HIGH : (TAPL ? VTAP_LOW : VMID);
  assign cm = TRIM ? tap : INP;

  // weigh the pairs and the gates by the common mode
  assign rn = rising(cm, XN, WN);
  assign rp = falling(cm, XP, WP);
  assign gate_n = rising(cm, XGN, WGN);
  assign gate_p = falling(cm, XGP, WGP);

  // sum the errors and the three corrections, then refer them through both pairs
  assign error = rn * AN + rp * AP + S0 + gate_n * IUN * units(CODEN, DUMPN) +
                 gate_p * IUP * units(CODEP, DUMPP) + gate_n * gate_p * IUM * units(CODEM, DUMPM);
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
