// tb_selftest.sv -- the model on its own, without the logic: PRBS7 on every bit at fixed codes.
// Cases (+case=):
//   prbs    PRBS7 at the codes given (+trim_e= +trim_o= +dly=, one value or eight), +words=N
//           words a bit; prints each bit's PRBS7 errors over its 16-bit stream (self-synchronising
//           check: b[n] = b[n-6] ^ b[n-7]) and the mask counts
//   sweep   the same at every delay code 0..63 in turn (+words= a code): bit 0's errors per
//           code in its interleaved stream and in each slicer's own stream, and its mask
//           violations
//   quiet   the driver off: ones of each slicer out of 64 decisions at trim codes 0 and 63
//   kat     known answers (with tests/cases/model_kat_params.txt): bit 0's pad and front-end nets
//           against this bench's own RK4 integration of the channel's and front end's state
//           equations, driven by the source steps the model took; Q(x) and the bathtub of the
//           margin estimate on known eyes. Prints kat_failures; exits non-zero if any fails
// Prints `name = number` lines; exits non-zero on a bad plusarg or a case it can't finish.
`timescale 1ps/1fs
module tb_selftest;
  import "DPI-C" function void tb_cov_file(input string name);
  localparam int NB = 8;
  logic tx_ck250, tx_ck125, rx_ck250, rx_ck125;
  logic [NB-1:0][7:0] tx_d;
  logic tx_en;
  logic rx_rst;
  logic [NB-1:0][5:0] trim_e, trim_o, dly;
  logic settle, align, judge;
  logic [NB-1:0][7:0] rx_q;
  logic [6:0] lfsr[NB];
  int errs[NB];
  int nchk[NB];
  logic [6:0] hist[NB];
  int nhist[NB];
  // the same check on each slicer's own stream (PRBS7 decimated by 2 is PRBS7), as the logic's
  // sixteen checkers make it
  int errs_sl[2 * NB];
  logic [6:0] hist_sl[2 * NB];
  bit check_on = 0;

  lane_model #(.NB(NB)) u_model (
    .tx_ck250_o(tx_ck250), .tx_ck125_o(tx_ck125), .tx_d_i(tx_d), .tx_en_i(tx_en),
    .rx_ck250_o(rx_ck250), .rx_ck125_o(rx_ck125), .rx_rst_i(rx_rst), .trim_e_i(trim_e),
    .trim_o_i(trim_o), .dly_i(dly), .settle_i(settle), .align_i(align), .rx_q_o(rx_q),
    .judge_i(judge));

  // PRBS7, x^7 + x^6 + 1, eight bits a ck250 period, launched on its fall (as tx_gear does)
  always @(negedge tx_ck250) begin
    for (int b = 0; b < NB; b++)
      for (int i = 0; i < 8; i++) begin
        tx_d[b][i] = lfsr[b][6];
        lfsr[b] = {lfsr[b][5:0], lfsr[b][6] ^ lfsr[b][5]};
      end
  end

  // received bits, oldest first, checked on the RX ck250 rise after their change (E1)
  always @(posedge rx_ck250) begin
    for (int b = 0; b < NB; b++)
      for (int i = 0; i < 8; i++) begin
        logic x;
        x = rx_q[b][i];
        if (check_on && nhist[b] >= 7) begin
          nchk[b]++;
          if (x != (hist[b][5] ^ hist[b][6])) errs[b]++;
        end
        hist[b] = {hist[b][5:0], x};
        if (check_on && nhist[b] >= 16 && x != (hist_sl[2 * b + i % 2][5] ^ hist_sl[2 * b + i % 2][6]))
          errs_sl[2 * b + i % 2]++;
        hist_sl[2 * b + i % 2] = {hist_sl[2 * b + i % 2][5:0], x};
        nhist[b]++;
      end
  end

  function automatic void codes(string name, output logic [NB-1:0][5:0] c, input int dflt);
    string s;
    real vals[$];
    int v[NB];
    for (int b = 0; b < NB; b++) v[b] = dflt;
    if ($value$plusargs({name, "=%s"}, s)) begin
      lane_pkg::parse_list(s, name, vals);
      if (vals.size() != 1 && vals.size() != NB) $fatal(1, "%s: +%s needs 1 or 8 codes", "tb_selftest", name);
      for (int b = 0; b < NB; b++) v[b] = int'(vals[vals.size() == 1 ? 0 : b]);
    end
    for (int b = 0; b < NB; b++) begin
      if (v[b] < 0 || v[b] > 63) $fatal(1, "%s: +%s code %0d out of 0..63", "tb_selftest", name, v[b]);
      c[b] = 6'(v[b]);
    end
  endfunction

  task automatic run_words(int n);
    repeat (n) @(posedge rx_ck125);
  endtask

  task automatic clear_counts();
    for (int b = 0; b < 2 * NB; b++) errs_sl[b] = 0;
    for (int b = 0; b < NB; b++) begin
      errs[b] = 0;
      nchk[b] = 0;
      nhist[b] = 0;
    end
  endtask

  // ---- kat: the model's nets against an independent integration ---------------------------------
  real ev_t[$];
  real ev_v[$];
  real ev_lvl[$];
  lane_pkg::net_t pad_h[$], fe_h[$];
  always @(u_model.g_bit[0].u_bit.k) begin
    ev_t.push_back(u_model.g_bit[0].u_bit.t_k);
    ev_v.push_back(!u_model.g_bit[0].u_bit.en_ui ? 0.0 :
                   (u_model.g_bit[0].u_bit.b ? lane_pkg::drv_v1_v : -lane_pkg::drv_v0_v));
    ev_lvl.push_back(u_model.g_bit[0].u_bit.en_ui ? lane_pkg::pad_dc_v : lane_pkg::pad_quiet_v);
  end
  always @(u_model.g_bit[0].u_bit.pad) pad_h.push_back(u_model.g_bit[0].u_bit.pad);
  always @(u_model.g_bit[0].u_bit.fe) fe_h.push_back(u_model.g_bit[0].u_bit.fe);

  // which = 0: the pad net, 1: the front end's; read in place (a queue argument would be copied)
  function automatic real hv(int which, real t);
    int best, lo, hi;
    lo = 0;
    hi = (which == 0 ? pad_h.size() : fe_h.size()) - 1;
    best = -1;
    while (lo <= hi) begin
      int mid;
      mid = (lo + hi) / 2;
      if ((which == 0 ? pad_h[mid].t_r : fe_h[mid].t_r) <= t) begin
        best = mid;
        lo = mid + 1;
      end else hi = mid - 1;
    end
    if (best < 0) return 0.0;
    return lane_pkg::net_v(which == 0 ? pad_h[best] : fe_h[best], t);
  endfunction

  // source at the channel's input: the step of the last event at or before t, drooping
  function automatic real src_at(real t, output real lvl);
    int k, lo, hi;
    // the last event at or before t (events in rising time): binary search
    lo = 0;
    hi = ev_t.size() - 1;
    k = -1;
    while (lo <= hi) begin
      int mid;
      mid = (lo + hi) / 2;
      if (ev_t[mid] <= t) begin
        k = mid;
        lo = mid + 1;
      end else hi = mid - 1;
    end
    lvl = (k < 0) ? 0.0 : ev_lvl[k];
    if (k < 0) return 0.0;
    return ev_v[k] * $exp(-(t - ev_t[k]) / lane_pkg::drv_tau_ps);
  endfunction

  int kat_fail = 0;
  task automatic kat_check(string what, real got, real want, real tol);
    bit ok;
    ok = (got - want <= tol) && (want - got <= tol);
    if (!ok) kat_fail++;
    $display("kat %s: model %.6f, expected %.6f (tol %.1e) %s", what, got, want, tol, ok ? "ok" : "FAIL");
  endtask

  task automatic kat();
    // state: w_i complex (channel), z (front end); time step h (ps); the source is read at
    // t - T_d, its events fall on whole multiples of h, so no RK4 step straddles a step
    real h, t, z, pad, lvl, worst_pad, worst_fe, pmax, fmax;
    real w_re[lane_pkg::NPM], w_im[lane_pkg::NPM];
    int n_cmp;
    longint n_step;
    h = 0.1;
    n_step = 0;
    for (int i = 0; i < lane_pkg::NPM; i++) begin
      w_re[i] = 0.0;
      w_im[i] = 0.0;
    end
    z = 0.0;
    // Q(x): known values
    kat_check("Q(0)", lane_pkg::qfunc(0.0), 0.5, 1e-7);
    kat_check("Q(1)", lane_pkg::qfunc(1.0), 0.158655254, 1e-7);
    kat_check("Q(-1)", lane_pkg::qfunc(-1.0), 0.841344746, 1e-7);
    kat_check("Q(7.0345)/1e-12", lane_pkg::qfunc(7.0345) / 1e-12, 1.0, 1e-3);
    // bathtub on triangle eyes, 64 points a UI, v = s_i A_i (1 - |2 phi - 1|), noise 1 mV, no
    // jitter: open where A_i (1 - |2 phi - 1|) >= 7.03 mV. A = 0.1 V: points 3..61, 59/64 UI;
    // one UI at A / 2 (either order): points 5..59, 55/64 UI; jitter 2 points: narrower
    begin
      real eyev[$], h;
      for (int pass = 0; pass < 4; pass++) begin
        eyev.delete();
        for (int i = 0; i < 4; i++)
          for (int m = 0; m < 64; m++) begin
            real a, ph;
            ph = real'(m) / 64.0;
            a = 0.1;
            if (pass == 1 && i == 0) a = 0.05;
            if (pass == 2 && i == 3) a = 0.05;
            eyev.push_back(((i % 2) ? -a : a) * (1.0 - (ph > 0.5 ? 2.0 * ph - 1.0 : 1.0 - 2.0 * ph)));
          end
        if (pass == 0) kat_check("bathtub, equal UIs", lane_pkg::bathtub_ui(eyev, 4, 64, 1e-3, 0.0, h), 59.0 / 64.0, 1e-9);
        // jitter tail: noise 1 uV, jitter 1 point; a phase fails when the jitter's weight past
        // the UI's edge (x 3/4: UI 0 has nothing before it, UI 3 nothing after) exceeds 1e-12:
        // at 7 points it is 0.75 (0.5 w(7) + w(7.5) + w(8)) / W = 1.8e-12 (W = sum of the 33
        // weights, ~5.013), at 8 points 1e-15: open 8..56, 49/64 UI (55/64 if cut at 4 sigma)
        if (pass == 0) kat_check("bathtub, jitter tail", lane_pkg::bathtub_ui(eyev, 4, 64, 1e-6, 1.0, h), 49.0 / 64.0, 1e-9);
        if (pass == 1) kat_check("bathtub, small UI first", lane_pkg::bathtub_ui(eyev, 4, 64, 1e-3, 0.0, h), 55.0 / 64.0, 1e-9);
        if (pass == 2) kat_check("bathtub, small UI last", lane_pkg::bathtub_ui(eyev, 4, 64, 1e-3, 0.0, h), 55.0 / 64.0, 1e-9);
        if (pass == 3) begin
          real m0, m2;
          m2 = lane_pkg::bathtub_ui(eyev, 4, 64, 1e-3, 2.0, h);
          m0 = lane_pkg::bathtub_ui(eyev, 4, 64, 1e-3, 0.0, h);
          kat_check("bathtub, jitter narrows it", (m2 < m0 && m2 > 0.5) ? 1.0 : 0.0, 1.0, 0.0);
          kat_check("bathtub, best phase height (V)", h, 0.1, 1e-9);
        end
      end
    end
    // drive: quiet, then the data; the nets are compared from the first event on
    tx_en = 0;
    #(12000);
    tx_en = 1;
    #(24000);
    t = 0.0;
    worst_pad = 0.0;
    worst_fe = 0.0;
    pmax = 0.0;
    fmax = 0.0;
    n_cmp = 0;
    while (t < $realtime - 2000.0) begin
      // one RK4 step of w' = p w + r x, z' = p_f (z - G pad), x = src(t - T_d)
      real x0, xm, x1, l0, lm, l1;
      real kw_re[4][lane_pkg::NPM], kw_im[4][lane_pkg::NPM], kz[4];
      // within the step: just after its start, the middle, just before its end (a step of the
      // source on the step's far edge belongs to the next step)
      x0 = src_at(t - lane_pkg::ch_td_ps + 1e-6, l0);
      xm = src_at(t + 0.5 * h - lane_pkg::ch_td_ps, lm);
      x1 = src_at(t + h - lane_pkg::ch_td_ps - 1e-6, l1);
      for (int st = 0; st < 4; st++) begin
        real x, l, fw, zz, pd;
        x = (st == 0) ? x0 : (st == 3) ? x1 : xm;
        l = (st == 0) ? l0 : (st == 3) ? l1 : lm;
        fw = (st == 0) ? 0.0 : (st == 3) ? h : 0.5 * h;
        pd = lane_pkg::ch_d * x + l;
        for (int i = 0; i < lane_pkg::ch_n; i++) begin
          real a_re, a_im, pr, pi;
          a_re = w_re[i] + (st == 0 ? 0.0 : fw * kw_re[st - 1][i]);
          a_im = w_im[i] + (st == 0 ? 0.0 : fw * kw_im[st - 1][i]);
          pr = lane_pkg::p_re[lane_pkg::P_CH + i];
          pi = lane_pkg::p_im[lane_pkg::P_CH + i];
          kw_re[st][i] = pr * a_re - pi * a_im + lane_pkg::ch_r_re[i] * x;
          kw_im[st][i] = pr * a_im + pi * a_re + lane_pkg::ch_r_im[i] * x;
          pd += a_re;
        end
        zz = z + (st == 0 ? 0.0 : fw * kz[st - 1]);
        kz[st] = lane_pkg::p_re[lane_pkg::P_FE] * (zz - lane_pkg::fe_gain * pd);
      end
      for (int i = 0; i < lane_pkg::ch_n; i++) begin
        w_re[i] += h / 6.0 * (kw_re[0][i] + 2.0 * kw_re[1][i] + 2.0 * kw_re[2][i] + kw_re[3][i]);
        w_im[i] += h / 6.0 * (kw_im[0][i] + 2.0 * kw_im[1][i] + 2.0 * kw_im[2][i] + kw_im[3][i]);
      end
      z += h / 6.0 * (kz[0] + 2.0 * kz[1] + 2.0 * kz[2] + kz[3]);
      n_step++;
      t = h * real'(n_step);
      // compare every 10 ps, away from the instants of the pad's steps
      if (t > 8000.0 && (n_step % 100) == 37) begin
        real pm, fm, xx, ll, e;
        xx = src_at(t - lane_pkg::ch_td_ps, ll);
        pad = lane_pkg::ch_d * xx + ll;
        for (int i = 0; i < lane_pkg::ch_n; i++) pad += w_re[i];
        pm = hv(0, t);
        fm = hv(1, t);
        e = (pm > pad) ? pm - pad : pad - pm;
        if (e > worst_pad) worst_pad = e;
        e = (fm > z) ? fm - z : z - fm;
        if (e > worst_fe) worst_fe = e;
        if ((pad > 0 ? pad : -pad) > pmax) pmax = (pad > 0 ? pad : -pad);
        if ((z > 0 ? z : -z) > fmax) fmax = (z > 0 ? z : -z);
        n_cmp++;
      end
    end
    $display("kat points compared: %0d, largest |pad| %.4f V, |fe| %.4f V", n_cmp, pmax, fmax);
    if (n_cmp < 1000 || pmax < 0.1 || fmax < 0.4) begin
      kat_fail++;
      $display("kat FAIL: too few points or no signal to compare");
    end
    kat_check("pad, worst error (V)", worst_pad, 0.0, 1e-5);
    kat_check("front end, worst error (V)", worst_fe, 0.0, 4e-5);
    $display("kat_failures = %0d", kat_fail);
    if (kat_fail != 0) $fatal(1, "tb_selftest: %0d known-answer checks failed", kat_fail);
  endtask

  initial begin
    string tcase;
    int words;
    for (int b = 0; b < NB; b++) lfsr[b] = 7'(7'h7F ^ (b * 13));
    tx_d = '0;
    tx_en = 0;
    rx_rst = 1;
    settle = 1;
    align = 0;
    judge = 0;
    codes("trim_e", trim_e, 32);
    codes("trim_o", trim_o, 32);
    codes("dly", dly, 0);
    if (!$test$plusargs("verilator+coverage+file+")) tb_cov_file("/dev/null");
    if (!$value$plusargs("case=%s", tcase)) tcase = "prbs";
    if (!$value$plusargs("words=%d", words)) words = 64;
    clear_counts();
    #20000;
    rx_rst = 0;
    #10000;
    settle = 0;
    align = 1;
    #20000;
    align = 0;
    if (tcase == "prbs") begin
      tx_en = 1;
      #20000;
      check_on = 1;
      judge = 1;
      run_words(words);
      for (int b = 0; b < NB; b++) begin
        $display("errors_%0d = %0d", b, errs[b]);
        $display("checked_%0d = %0d", b, nchk[b]);
        $display("viol_e_%0d = %0d", b, u_model.n_viol_trained[2 * b]);
        $display("viol_o_%0d = %0d", b, u_model.n_viol_trained[2 * b + 1]);
      end
      $display("trained_decisions = %0d", u_model.trained_decisions);
      $display("trained_covered = %0d", u_model.trained_covered);
    end else if (tcase == "sweep") begin
      tx_en = 1;
      #20000;
      for (int c = 0; c < 64; c++) begin
        longint v0e, v0o, j0;
        dly = {NB{6'(c)}};
        run_words(2);
        clear_counts();
        v0e = u_model.g_bit[0].u_bit.u_sl_e.n_viol_data;
        v0o = u_model.g_bit[0].u_bit.u_sl_o.n_viol_data;
        j0 = u_model.g_bit[0].u_bit.u_sl_e.n_data;
        check_on = 1;
        run_words(words);
        check_on = 0;
        $display("code %2d errors %4d of %4d  even %0d odd %0d  viol_e %0d viol_o %0d of %0d", c, errs[0], nchk[0],
                 errs_sl[0], errs_sl[1],
                 u_model.g_bit[0].u_bit.u_sl_e.n_viol_data - v0e,
                 u_model.g_bit[0].u_bit.u_sl_o.n_viol_data - v0o,
                 u_model.g_bit[0].u_bit.u_sl_e.n_data - j0);
      end
    end else if (tcase == "quiet") begin
      for (int side = 0; side < 2; side++) begin
        int ones_e, ones_o;
        trim_e = {NB{side ? 6'd63 : 6'd0}};
        trim_o = trim_e;
        run_words(2);
        ones_e = 0;
        ones_o = 0;
        repeat (64) begin
          @(posedge u_model.g_bit[0].u_bit.ckd);
          #900;
          ones_e += u_model.g_bit[0].u_bit.q_e;
          ones_o += u_model.g_bit[0].u_bit.q_o;
        end
        $display("ones_e_code%0d = %0d", side ? 63 : 0, ones_e);
        $display("ones_o_code%0d = %0d", side ? 63 : 0, ones_o);
      end
    end else if (tcase == "kat") begin
      kat();
    end else $fatal(1, "tb_selftest: unknown case %s", tcase);
    $display("sim_ns = %0d", $time / 1000);
    $finish;
  end
endmodule
