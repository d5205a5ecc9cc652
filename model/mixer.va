// -----------------------------------------------------------------------------
// mixer.va  Behavioural model of the double-balanced Gilbert mixer
// -----------------------------------------------------------------------------
// The pins of ip/mixer.sp. Every parameter comes from block runs of the
// transistor circuit at one corner (benches/model.py, mixer/model_fit.py);
// the defaults are typical figures. Continuous time only (OpenVAF): smooth
// functions and ddt, no events. Internal state nodes carry volts on unit
// capacitances (C_UNIT) or unit conductances (G_UNIT) and hold no pin
// current.
//
//   RF:  pin -- rf_cc -- gate, gate to its bias through rf_rb || rf_cg
//        (the coupling divider of rf_input against the RF pair's gates)
//   RF pair:  i_d = 2 iq lim(i_pair / (2 iq), knee),
//        i_pair = gm v_gd / sqrt(1 + (v_gd / v_pair)^2)
//        the pair's own curvature (its third order) and then the quad's DC
//        current, iq a side, limit the signal current: compression and a
//        starved quad both follow
//   switch sources:  i_s = i_d / (1 + s tau_s)
//   LO:  pin -- lo_cc -- buffer gate, as the RF; the buffer's target is
//        +-(lo_swing / 2) tanh(v_bd / lo_vlim) a side, which each quad gate
//        follows with tau_fall, and with up to tau_rise when it rises in the
//        upper part of its swing, where its switch turns on and loads the
//        buffer's resistive pull-up (the slow rise and the crossing that
//        lo_drive measures)
//   commutation:  i_if = i_s lim((v_qp - v_qn) / v_sw, sw_knee), the same
//        smooth limit lim(x, k) = x / (1 + |x|^k)^(1/k) as the RF pair's: a
//        switch pair steers almost linearly up to v_sw and then stops
//   IF nodes:  i_if / 2 a side into rl || cl (the loads, the quad's output
//        resistance over the LO cycle, the followers' gates)
//   followers:  high-pass tau_hp (coupling cap and gate bias), gain f_gain,
//        output resistance ro into the pin's load; DC level vo_dc
//   supply:  idd from vdd; the bench current into ibias through rbias
// -----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

`define C_UNIT 1e-15
`define G_UNIT 1e-6

module mixer_va(vdd, vss, ibias, lo_p, lo_n, rf_p, rf_n, if_p, if_n);
  inout vdd, vss, ibias, lo_p, lo_n, rf_p, rf_n, if_p, if_n;
  electrical vdd, vss, ibias, lo_p, lo_n, rf_p, rf_n, if_p, if_n;

  // RF pair gates, LO buffer gates (real nodes)
  electrical rg_p, rg_n, lb_p, lb_n;
  // states: quad gates about their bias, switch-source current (1 V = 1 mA),
  // IF nodes about their bias, the followers' high-pass memory
  electrical lq_p, lq_n, isw, ifc_p, ifc_n, hp_p, hp_n;

  // RF coupling
  parameter real rf_cc = 6.0e-12 from (0:inf);     // coupling cap, F
  parameter real rf_rb = 6.4e3 from (0:inf);       // gate bias, ohm
  parameter real rf_cg = 0.12e-12 from [0:inf);    // gate capacitance, F
  parameter real rf_vb = 0.55;                     // gate bias, V
  // RF pair and quad
  parameter real gm = 8.0e-3 from (0:inf);         // transconductance to the IF nodes, S
  parameter real iq = 0.4e-3 from (0:inf);         // quad DC current a side, A
  parameter real v_pair = 0.3 from (0:inf);        // RF pair's own limit scale, V
  parameter real knee = 4.0 from [1:inf);          // sharpness of the quad's limit
  parameter real tau_s = 10e-12 from [0:inf);      // switch-source pole, s
  parameter real v_sw = 0.3 from (0:inf);          // switch pair steering scale, V
  parameter real sw_knee = 4.0 from [1:inf);       // sharpness of the steering's limit
  // LO coupling and buffer
  parameter real lo_cc = 1.35e-12 from (0:inf);
  parameter real lo_rb = 8.1e3 from (0:inf);
  parameter real lo_cg = 0.05e-12 from [0:inf);
  parameter real lo_vb = 0.6;
  parameter real lo_swing = 0.65 from (0:inf);     // single-ended swing at the quad gates, V
  parameter real lo_vlim = 0.05 from (0:inf);      // buffer's input scale, V
  parameter real tau_rise = 25e-12 from (0:inf);   // quad gate rising, s
  parameter real tau_fall = 12e-12 from (0:inf);   // quad gate falling, s
  parameter real v_dir = 5e-3 from (0:inf);        // width of the rise/fall blend, V
  parameter real lo_blend = 0.25 from (0:inf);     // share of the swing over which a rise slows
  // IF nodes and followers
  parameter real rl = 700 from (0:inf);            // IF node resistance a side, ohm
  parameter real cl = 0.5e-12 from [0:inf);        // IF node capacitance a side, F
  parameter real tau_hp = 30e-9 from (0:inf);      // follower coupling high-pass, s
  parameter real f_gain = 0.85 from (0:inf);       // follower mid-band gain
  parameter real ro = 150 from (0:inf);            // follower output resistance, ohm
  parameter real vo_dc = 0.5;                      // output DC level, V
  // supply
  parameter real idd = 4.3e-3 from [0:inf);        // supply current, A
  parameter real rbias = 10e3 from (0:inf);        // ibias pin to vss, ohm

  real v_gd, x, i_d, i_s, i_if, target, d_p, d_n, tau_p, tau_n;

  analog begin
    // supply and bias pin
    I(vdd, vss) <+ idd;
    I(ibias, vss) <+ V(ibias, vss) / rbias;

    // RF coupling divider
    I(rf_p, rg_p) <+ rf_cc * ddt(V(rf_p, rg_p));
    I(rf_n, rg_n) <+ rf_cc * ddt(V(rf_n, rg_n));
    I(rg_p, vss) <+ (V(rg_p, vss) - rf_vb) / rf_rb + rf_cg * ddt(V(rg_p, vss));
    I(rg_n, vss) <+ (V(rg_n, vss) - rf_vb) / rf_rb + rf_cg * ddt(V(rg_n, vss));

    // RF pair, limited by the quad's DC current
    v_gd = V(rg_p, rg_n);
    x = gm * v_gd / (2 * iq * sqrt(1 + (v_gd / v_pair) * (v_gd / v_pair)));
    i_d = 2 * iq * x / pow(1 + pow(x * x, knee / 2), 1 / knee);

    // switch-source pole
    I(isw) <+ `G_UNIT * (V(isw) - 1e3 * i_d + tau_s * ddt(V(isw)));
    i_s = V(isw) / 1e3;

    // LO coupling divider
    I(lo_p, lb_p) <+ lo_cc * ddt(V(lo_p, lb_p));
    I(lo_n, lb_n) <+ lo_cc * ddt(V(lo_n, lb_n));
    I(lb_p, vss) <+ (V(lb_p, vss) - lo_vb) / lo_rb + lo_cg * ddt(V(lb_p, vss));
    I(lb_n, vss) <+ (V(lb_n, vss) - lo_vb) / lo_rb + lo_cg * ddt(V(lb_n, vss));

    // LO buffer: each quad gate follows its target, slower when it rises
    target = 0.5 * lo_swing * tanh(V(lb_p, lb_n) / lo_vlim);
    d_p = target - V(lq_p);
    d_n = -target - V(lq_n);
    tau_p = tau_fall + (tau_rise - tau_fall) * 0.25 * (1 + tanh(d_p / v_dir))
            * (1 + tanh(V(lq_p) / (lo_blend * lo_swing)));
    tau_n = tau_fall + (tau_rise - tau_fall) * 0.25 * (1 + tanh(d_n / v_dir))
            * (1 + tanh(V(lq_n) / (lo_blend * lo_swing)));
    I(lq_p) <+ `C_UNIT * (ddt(V(lq_p)) - d_p / tau_p);
    I(lq_n) <+ `C_UNIT * (ddt(V(lq_n)) - d_n / tau_n);

    // commutation
    x = V(lq_p, lq_n) / v_sw;
    i_if = i_s * x / pow(1 + pow(x * x, sw_knee / 2), 1 / sw_knee);

    // IF nodes about their bias: the quad's signal current into rl || cl
    I(ifc_p) <+ V(ifc_p) / rl + cl * ddt(V(ifc_p)) + 0.5 * i_if;
    I(ifc_n) <+ V(ifc_n) / rl + cl * ddt(V(ifc_n)) - 0.5 * i_if;

    // followers: coupling high-pass, gain, output resistance
    I(hp_p) <+ `C_UNIT * (ddt(V(hp_p)) - (V(ifc_p) - V(hp_p)) / tau_hp);
    I(hp_n) <+ `C_UNIT * (ddt(V(hp_n)) - (V(ifc_n) - V(hp_n)) / tau_hp);
    I(if_p, vss) <+ (V(if_p, vss) - vo_dc - f_gain * (V(ifc_p) - V(hp_p))) / ro;
    I(if_n, vss) <+ (V(if_n, vss) - vo_dc - f_gain * (V(ifc_n) - V(hp_n))) / ro;
  end
endmodule
