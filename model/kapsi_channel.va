// ----------------------------------------------------------------------------
// kapsi_channel.va   behavioural model of one stimulator channel
// ----------------------------------------------------------------------------
//
// I(el) = s_c g_c code LSB f_c(V(el) - V(vss)) - s_a g_a code LSB f_a(V(vdd) - V(el))
//         + d (V(el) - V(ret)) / r_on
// f(v)  = 1 - exp(-(v - v0) / vk)
//
// Pins are those of the transistor channel (kapsi_channel), so that either one drops into
// the same deck. Continuous-time only: every switch is a tanh, and the phase and discharge
// switches reach the output through a first-order lag of tau (the channel's rise).

`include "constants.vams"
`include "disciplines.vams"

module kapsi_channel(vdd, vss, vcore, ibias, ret, el, en, c0, c1, c2, c3, c4, c5, rng,
                     cath, anod, dis);

  inout vdd, vss, vcore, ibias, ret, el, en, c0, c1, c2, c3, c4, c5, rng, cath, anod, dis;
  electrical vdd, vss, vcore, ibias, ret, el, en, c0, c1, c2, c3, c4, c5, rng, cath, anod, dis;
  electrical lag_c, lag_a, lag_d;

  // ---- gain: output current over code x ibias x ratio / 63 ----
  parameter real g_c      = 1.0     from (0:inf);   // cathodic, full range (ratio 20)
  parameter real g_a      = 1.0     from (0:inf);   // anodic, full range
  parameter real g_c_low  = 1.0     from (0:inf);   // cathodic, low range (ratio 5)
  parameter real g_a_low  = 1.0     from (0:inf);   // anodic, low range

  // ---- compliance: drop across the output against its share of the current ----
  parameter real v0_c     = 0.0;                    // sink, V
  parameter real vk_c     = 0.03    from (0:inf);   // sink, V
  parameter real v0_a     = 0.0;                    // source, V
  parameter real vk_a     = 0.03    from (0:inf);   // source, V

  // ---- discharge gate ----
  parameter real r_on     = 500.0   from (0:inf);   // Ohm
  parameter real g_off    = 1e-12   from [0:inf);   // S, el to ret with the gate off

  // ---- balance term: anodic minus cathodic share of their mean, % ----
  parameter real bal_mean  = 0.0;
  parameter real bal_sigma = 0.0    from [0:inf);
  parameter real bal_k     = 0.0;                   // sigmas from the mean

  // ---- switching ----
  parameter real tau      = 0.15e-6 from (0:inf);   // s, 10-90 % rise of 0.33 us

  // ---- pins ----
  parameter real r_ibias  = 200e3   from (0:inf);   // ibias pin to vss: 1 V at 5 uA
  parameter real v_trip   = 0.9     from (0:inf);   // vcore detector, V
  parameter real v_edge   = 0.02    from (0:inf);   // width of every input threshold, V
  parameter real v_floor  = 0.005   from (0:inf);   // rounding of the compliance knee at v0, V

  real vc, vd, lsb, code, s_rng, s_en, s_ok, s_cath, s_anod, s_dis;
  real s_c, s_a, d, gain_c, gain_a, bal, x, u_c, u_a, f_c, f_a;

  analog begin

    // ---- inputs ----
    vc    = V(vcore, vss);
    vd    = V(vdd, vss);
    s_en  = 0.5 * (1 + tanh((V(en, vss) - 0.5 * vd) / v_edge));
    s_ok  = s_en * 0.5 * (1 + tanh((vc - v_trip) / v_edge));
    code  = 0.5 * (1 + tanh((V(c0, vss) - 0.5 * vc) / v_edge))
          + 0.5 * (1 + tanh((V(c1, vss) - 0.5 * vc) / v_edge)) * 2
          + 0.5 * (1 + tanh((V(c2, vss) - 0.5 * vc) / v_edge)) * 4
          + 0.5 * (1 + tanh((V(c3, vss) - 0.5 * vc) / v_edge)) * 8
          + 0.5 * (1 + tanh((V(c4, vss) - 0.5 * vc) / v_edge)) * 16
          + 0.5 * (1 + tanh((V(c5, vss) - 0.5 * vc) / v_edge)) * 32;
    s_rng  = 0.5 * (1 + tanh((V(rng, vss)  - 0.5 * vc) / v_edge));
    s_cath = 0.5 * (1 + tanh((V(cath, vss) - 0.5 * vc) / v_edge));
    s_anod = 0.5 * (1 + tanh((V(anod, vss) - 0.5 * vc) / v_edge));
    s_dis  = 0.5 * (1 + tanh((V(dis, vss)  - 0.5 * vc) / v_edge));

    // ---- interlock: phases exclusive, TG with both off, all safe without en or vcore ----
    s_c = s_ok * s_cath * (1 - s_anod);
    s_a = s_ok * s_anod * (1 - s_cath);
    d   = s_ok * s_dis * (1 - s_c) * (1 - s_a) + (1 - s_ok);

    // ---- lag: each switch as a voltage on an internal node, 1 Ohm and tau / 1 Ohm ----
    I(lag_c) <+ V(lag_c) - s_c + tau * ddt(V(lag_c));
    I(lag_a) <+ V(lag_a) - s_a + tau * ddt(V(lag_a));
    I(lag_d) <+ V(lag_d) - d   + tau * ddt(V(lag_d));

    // ---- gain per range, balance split between the phases ----
    I(ibias, vss) <+ V(ibias, vss) / r_ibias;
    lsb    = V(ibias, vss) / r_ibias / 63;
    bal    = (bal_mean + bal_k * bal_sigma) / 100;
    gain_c = ((1 - s_rng) * 20 * g_c + s_rng * 5 * g_c_low) * (1 - 0.5 * bal);
    gain_a = ((1 - s_rng) * 20 * g_a + s_rng * 5 * g_a_low) * (1 + 0.5 * bal);

    // ---- compliance ----
    // The drop past v0 is floored at 0 with a rounding of v_floor, so that f falls to 0 and
    // not below it when the electrode reaches the rail.
    x = (V(el, vss) - v0_c) / v_floor;
    if (x > 0)
      u_c = V(el, vss) - v0_c + v_floor * ln(1 + exp(-x));
    else
      u_c = v_floor * ln(1 + exp(x));
    x = (V(vdd, el) - v0_a) / v_floor;
    if (x > 0)
      u_a = V(vdd, el) - v0_a + v_floor * ln(1 + exp(-x));
    else
      u_a = v_floor * ln(1 + exp(x));
    f_c = 1 - exp(-u_c / vk_c);
    f_a = 1 - exp(-u_a / vk_a);

    // ---- output ----
    I(el, vss)  <+ V(lag_c) * gain_c * code * lsb * f_c;
    I(vdd, el)  <+ V(lag_a) * gain_a * code * lsb * f_a;
    I(el, ret)  <+ (V(lag_d) / r_on + g_off) * V(el, ret);
  end

endmodule
