// korro_osc: phase-domain model of the Korro sensor core (korro_core), N_leak.
//
// The leak-timed ring runs at
//     F = exp(a_t / T + b_t + c_t / T^2) * (1 + s_v * (V(VDD, VSS) - v_nom))
// with T the die temperature in kelvin. a_t and b_t are the ln-law the
// product code trims; c_t is the curvature in 1/T that a two-parameter law
// fitted at the trim points lacks (Korro design review, second review,
// case 2). The four come from transistor runs of the ring at the same
// corner (the model bench, benches/model.py).
//
// A phase node integrates F while EN is high: d(phi)/dt = F, phi in cycles.
// OUT is a smooth function of phase, a steep tanh of sin(2 pi phi), so the
// model has no events (OpenVAF compiles cross, timer, transition, idtmod and
// absdelay, but gets them wrong). OUT starts high, as the core's first
// edge after enable: the squarer's output is high while the ring waits.
// EN's level is read smoothly against VDD/2; with EN low the phase holds
// and OUT is held low, as the gated-off core's. A bench starts with EN low
// (or with uic): with EN high in the operating point, g_ph alone holds the
// phase, at F / g_ph cycles.

`include "disciplines.vams"
`include "constants.vams"

module korro_osc(VDD, VSS, EN, OUT);
  inout VDD, VSS, EN, OUT;
  electrical VDD, VSS, EN, OUT;
  electrical phi;                       // phase, in cycles (1 V a cycle)

  parameter real a_t   = -5968.0;       // K: ln F slope on 1/T
  parameter real b_t   = 27.13;         // ln Hz at 1/T = 0
  parameter real c_t   = 0.0;           // K^2: curvature in 1/T
  parameter real s_v   = 0.0 from (-1.0:1.0);  // 1/V: supply slope at v_nom
  parameter real v_nom = 1.8 from (0:inf);     // V: supply of a_t, b_t, c_t
  parameter real sharp = 20.0 from (1:inf);    // tanh steepness: edge ~ 1/(2 pi sharp) of a period
  parameter real k_en  = 40.0 from (1:inf);    // 1/V: steepness of EN's level
  parameter real r_out = 1.0e3 from (0:inf);   // ohm: OUT's source resistance
  parameter real g_ph  = 1.0e-12 from (0:inf); // S: holds phi at 0 in the operating point

  real t_k, vdd, f, on, vout;

  analog begin
    t_k = $temperature;
    vdd = V(VDD, VSS);
    f   = exp(a_t / t_k + b_t + c_t / (t_k * t_k)) * (1.0 + s_v * (vdd - v_nom));
    on  = 0.5 * (1.0 + tanh(k_en * (V(EN, VSS) - 0.5 * vdd)));

    // d(phi)/dt = on * F (a 1 F node fed by on * F amperes)
    I(phi) <+ ddt(V(phi)) - on * f + g_ph * V(phi);

    // OUT: high for the first half of each cycle, low with EN low
    vout = on * 0.5 * vdd * (1.0 + tanh(sharp * sin(2.0 * `M_PI * V(phi))));
    I(OUT, VSS) <+ (V(OUT, VSS) - vout) / r_out;
  end
endmodule
