// Real-number model of the lugmix signal path, from the differential RF pin voltage to
// the differential baseband output. The degenerated pair turns the pin voltage into
// current through G_m0·v·(1 − (v/V_3)²), and the quad multiplies it by a square LO of
// weight k_sw. The loads turn that into voltage through R_L with one pole, and the
// followers scale it by A_buf. We evaluate it every STEP on the RF waveform itself, so
// compression and intermodulation come from the same equations as the gain.
`timescale 1ps / 1fs

module lugmix_mixer #(
    parameter real GM0 = 2.7e-3,     // pair G_m at the RF (S)
    parameter real V3 = 0.5,         // pair third-order voltage (V, differential)
    parameter real KSW = 0.85,       // quad switching factor against an ideal square LO
    parameter real RL = 1.9e3,       // load resistance per side, LO running (ohm)
    parameter real TAU = 2.5e-9,     // output pole time constant (s)
    parameter real ABUF = 0.93,      // follower gain
    parameter real V3_OUT = 1.0e3,   // output third-order voltage (V, differential)
    parameter real LO_HZ = 2.45e9,
    parameter real STEP = 10.0       // update interval (ps)
) (
    input  real v_rf,                // differential RF pin voltage (V)
    input  real offset,              // differential output offset (V)
    output real v_bb                 // differential baseband output (V)
);

  localparam real PI = 3.14159265358979;

  real smoothing;
  real i_pair;
  real lo;
  real i_out;
  real v_linear;
  real v_out;

  // odd cubic
  // The cubic turns over at V_3/√3, so beyond that it is held at its peak, as the
  // pair's current is limited by its tail and the output by its supply.
  function automatic real cubic(input real v, input real third);
    real knee;
    real clipped;
    knee = third / $sqrt(3.0);
    clipped = (v > knee) ? knee : ((v < -knee) ? -knee : v);
    return clipped * (1.0 - (clipped / third) * (clipped / third));
  endfunction

  initial begin
    smoothing = 1.0 - $exp(-STEP * 1.0e-12 / TAU);
    v_linear = 0.0;
    v_out = 0.0;
    v_bb = 0.0;
  end

  always #(STEP) begin
    // quad and load
    i_pair = GM0 * cubic(v_rf, V3);
    lo = ($sin(2.0 * PI * LO_HZ * $realtime * 1.0e-12) >= 0.0) ? 1.0 : -1.0;
    i_out = KSW * lo * i_pair;
    v_linear = v_linear + smoothing * (RL * i_out - v_linear);
    v_out = cubic(v_linear, V3_OUT);

    // followers
    v_bb = ABUF * v_out + offset;
  end

endmodule
