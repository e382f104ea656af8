// slicer.sv -- one StrongARM slicer with its 6-bit trim, and the eye mask it needs (E2, E3).
//
// Decision at the clock's rise t_c, on the front end's output referred to the pad:
//
//     t_s = t_c + sl_tap_s + 1 / (2 pi f_fe)
//     q   = [ (vo - vr)(t_s) / G + n > thr(code) + offset ],   n ~ N(0, sl_noise_v)
//
// sl_tap_s is the clock edge to the pad-time instant sampled; the front end's pole delays the
// net by 1 / (2 pi f_fe) at low frequency, so the net is read that much later. thr(code) is the
// sl_* table (pad-referred, the characterised slicer's own offset in it); offset is the injected
// offset of this slicer (+offset_mv). Within sl_meta_v of the threshold the decision is a seeded
// coin toss (metastability window), counted.
//
// Eye mask (E2): what this slicer needs at 1e-12, pad-referred, about its threshold and its
// sampling instant, from the budgets of the plan (not from the corner's parameters):
//   height: residual offset after trim 4 mV (worst budget) + 7.03 sigma of 1 mV input noise
//           allowed 7.0 mV + the 1.5 mV a decision needs (D2) + half a 2.5 mV trim step 1.25 mV
//           = 13.8 mV; the mask takes +-20 mV (6 mV beyond the sum, for what is not modelled)
//   width:  half a 28 ps deskew step 14 ps + CKd-to-CKdb spacing error 15 ps (E4) + 7.03 sigma
//           of 3 ps jitter allowed 21 ps + a slicer aperture of ~20 ps (an estimate, not
//           characterised) = 70 ps; the mask takes +-0.15 UI (+-75 ps)
// The net must stay on the decided side of the threshold by at least MASK_V over the whole
// window t_s +- MASK_H. It is judged late (E3), at t_s + MASK_H, when the net's segment after
// the next event is known: each point of the window is read from the segment in force at it
// (present or previous), never by extrapolating a segment backwards past its event.
`timescale 1ps/1fs
module slicer #(
  parameter int STREAM = 0            // noise stream: 2 b for the even slicer, 2 b + 1 for the odd
) (
  input  lane_pkg::net_t fe_i,        // (vo - vr), V
  input  logic           ck_i,        // rises to decide
  input  real            ck_t_i,      // real time of that rise (ps)
  input  logic [5:0]     trim_i,
  input  real            offset_v_i,  // injected offset, pad-referred (V)
  input  int             seed_i,
  input  logic           data_i,      // the line carries data (mask judged only then)
  input  logic           judge_i,     // 1: trained, count mask violations as such
  output logic           q_o
);
  import lane_pkg::*;
  localparam real MASK_V = 0.020;                 // +-20 mV pad-referred
  localparam real MASK_H = 0.15 * UI_PS;          // +-0.15 UI
  localparam int NW = 21;                         // points over the window, 7.5 ps apart
  localparam int NH = 8;                          // segments kept (present, previous, ...)

  // public counters (read by the harness)
  longint n_dec = 0;            // decisions
  longint n_meta = 0;           // decisions inside the metastability window
  longint n_judged = 0;         // trained decisions with data on the line
  longint n_viol_trained = 0;   // counted by the immediate assertion
  longint n_viol_trained_chk = 0;  // the same count without the assertion (cross-check)
  longint n_cover = 0;          // counted by the cover property
  longint n_data = 0;           // decisions with data on the line, trained or not
  longint n_viol_data = 0;      // mask violations among them (immediate assertion)
  longint n_viol_data_chk = 0;  // the same without the assertion (cross-check)
  longint n_hist_miss = 0;      // a window reached before the oldest kept segment
  real last_v = 0.0;            // last noiseless decision value, pad-referred, minus threshold

  net_t hist[NH];
  int unsigned nh = 0;
  longint unsigned rng;
  bit rng_set = 0;
  bit judged_ev;                // a 1 ps pulse for each judged decision

  always @(fe_i) begin
    hist[nh % NH] = fe_i;
    nh++;
  end

  // segment in force at t: the newest kept one with t_r <= t
  function automatic int seg_at(real t);
    int best;
    real tb;
    best = -1;
    tb = -1e30;
    for (int i = 0; i < NH && i < int'(nh); i++)
      if (hist[i].t_r <= t && hist[i].t_r > tb) begin
        best = i;
        tb = hist[i].t_r;
      end
    return best;
  endfunction

  // index of the segment in force at t; ok = 0 when t lies before the kept segments while older
  // ones have been dropped
  function automatic int seg_ok(real t, output bit ok);
    int i;
    real t_old;
    i = seg_at(t);
    ok = 1;
    if (nh > NH) begin
      t_old = 1e30;
      for (int k = 0; k < NH; k++) if (hist[k].t_r < t_old) t_old = hist[k].t_r;
      if (i < 0 || (hist[i].t_r == t_old && t < t_old)) ok = 0;
    end
    return i;
  endfunction

  // v(t), pad-referred: (vo - vr) / G
  function automatic real v_at(real t, output bit ok);
    int i;
    i = seg_ok(t, ok);
    if (i < 0) return 0.0;
    return net_v(hist[i], t) / fe_gain;
  endfunction

  // min over the window's points t_m = t_a + m dt (m = 0 .. NW-1) of sgn (v(t_m) - thr), each
  // point read from the segment in force at it; within one segment exp(p_j (t_m - t_r)) steps by
  // the factor exp(p_j dt)
  function automatic real window_min(real t_a, real dt, real thr, real sgn, output bit ok);
    real mn, t_m, t_end, v;
    int m, i;
    bit ok1;
    cplx_t e[NPM];
    cplx_t st[NPM];
    mn = 1e30;
    ok = 1;
    for (int j = 0; j < np; j++) st[j] = pexp(j, dt);
    m = 0;
    while (m < NW) begin
      t_m = t_a + dt * real'(m);
      i = seg_ok(t_m, ok1);
      ok &= ok1;
      if (i < 0) return mn;
      t_end = 1e30;
      for (int k = 0; k < NH && k < int'(nh); k++)
        if (hist[k].t_r > hist[i].t_r && hist[k].t_r < t_end) t_end = hist[k].t_r;
      for (int j = 0; j < np; j++) e[j] = pexp(j, t_m - hist[i].t_r);
      while (m < NW && t_a + dt * real'(m) < t_end) begin
        v = 0.0;
        for (int j = 0; j < np; j++) begin
          v += hist[i].c_re[j] * e[j].re - hist[i].c_im[j] * e[j].im;
          e[j] = cmul(e[j], st[j]);
        end
        v = sgn * (v / fe_gain - thr);
        if (v < mn) mn = v;
        m++;
      end
    end
    return mn;
  endfunction

  always @(posedge ck_i) begin
    real t_s, t_j, v, thr, vn;
    bit ok, ok_all, mask_ok, d, data, judge;
    if (!rng_set) begin
      rng = rng_seed(seed_i, STREAM);
      rng_set = 1;
    end
    t_s = ck_t_i + sl_tap_ps + 1e12 / (6.283185307179586 * fe_pole_hz);
    t_j = t_s + MASK_H;
    data = data_i;
    judge = judge_i;
    // judge late: the window's right half needs the segment after the next event (E3)
    if (longint'($floor(t_j)) + 1 > $time) #(longint'($floor(t_j)) + 1 - $time);
    thr = sl_thr_at(int'(trim_i)) + offset_v_i;
    v = v_at(t_s, ok) - thr;
    if (!ok) n_hist_miss++;
    last_v = v;
    vn = v + sl_noise_v * rng_normal(rng);
    if (vn > -sl_meta_v && vn < sl_meta_v) begin
      d = (rng_uniform(rng) < 0.5);
      n_meta++;
    end else d = (vn > 0.0);
    q_o = d;
    n_dec++;
    if (data) begin
      mask_ok = window_min(t_s - MASK_H, 2.0 * MASK_H / real'(NW - 1), thr, v >= 0.0 ? 1.0 : -1.0,
                           ok_all) >= MASK_V;
      if (!ok_all) n_hist_miss++;
      // the immediate assertion counts every violation with data on the line, and those of
      // trained decisions apart; the plain counts beside it are the run's cross-check
      n_data++;
      if (!mask_ok) n_viol_data_chk++;
      if (judge && !mask_ok) n_viol_trained_chk++;
      assert (mask_ok) else begin
        n_viol_data++;
        if (judge) n_viol_trained++;
      end
      if (judge) begin
        n_judged++;
        judged_ev = 1;
        #1 judged_ev = 0;
      end
    end
  end

  // trained decisions, counted by a cover property (one a judged decision)
  cover property (@(posedge judged_ev) 1'b1) n_cover++;
endmodule
