// lane_pkg.sv -- the real-number model's nets, its parameters and its seeded noise.
//
// A net is a reference time t_r and complex coefficients c_j on the lane's fixed poles p_j:
//
//     v(t) = Re sum_j c_j exp(p_j (t - t_r)),   valid from t_r until the net's next event.
//
// Every net of a bit uses the same pole list, so a block adds terms without re-indexing:
//
//     j = P_DC          p = 0            the RX pad's DC level (rx_ls bias into the termination)
//     j = P_DRV         p = -1/tau_d     the GRS source's droop (flying capacitor)
//     j = P_CH .. +n-1  p_i              the channel's vector fit (conjugate pairs listed apart)
//     j = P_FE          p_f = -2 pi f_fe the front end's pole (rx_ls)
//
// Moving a net to a later event time: c_j <- c_j exp(p_j (t_e - t_r)); adding a block's response
// to the change of its input at t_e then only adds terms. Times are in ps, poles in 1/ps.
//
// Parameters: plain text, `name value` a line, SI units, `#` comments (doc/interfaces.rst). Every
// name must be known and every needed name present; otherwise the run stops with $fatal.
`timescale 1ps/1fs
package lane_pkg;

  localparam int NPM = 32;          // poles a net can carry (DC, droop, channel <= 28, front end)
  localparam real UI_PS = 500.0;    // 2 Gb/s
  localparam real CK1G_PS = 1000.0; // half-rate forwarded clock
  localparam real TX0_PS = 1000.0;  // first TX ck1g rise (the TX clocks start at reset)
  localparam int P_DC = 0;
  localparam int P_DRV = 1;
  localparam int P_CH = 2;

  typedef struct {
    real re;
    real im;
  } cplx_t;

  typedef struct {
    real t_r;                       // reference time (ps)
    real c_re[NPM];                 // coefficients, real and imaginary parts
    real c_im[NPM];
  } net_t;

  // --- the lane's poles and the channel's fit, filled by load_params --------------------------
  int np;                           // poles in use: P_FE + 1
  int ch_n;
  int P_FE;
  real p_re[NPM];
  real p_im[NPM];
  real ch_d;
  real ch_r_re[NPM];
  real ch_r_im[NPM];
  real ch_td_ps;

  // --- scalar parameters (SI in the file; times kept in ps here) -------------------------------
  real drv_v1_v, drv_v0_v, drv_tau_ps, drv_rout_ohm, drv_delay_ps;
  real pad_dc_v, pad_quiet_v;
  real fe_gain, fe_pole_hz;
  int sl_ncodes;
  real sl_code[$];
  real sl_thr_v[$];
  real sl_noise_v, sl_meta_v, sl_tap_ps;
  real ck_path_ps, ck_spacing_ps, ck_jitter_ps, ck_amp_ps, ck_div_ps;
  int ck_ncodes;
  real ck_code[$];
  real ck_dly_ps[$];
  bit loaded;

  // --- complex arithmetic ------------------------------------------------------------------
  function automatic cplx_t cx(real re, real im);
    cplx_t z;
    z.re = re;
    z.im = im;
    return z;
  endfunction

  function automatic cplx_t cmul(cplx_t a, cplx_t b);
    return cx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction

  function automatic cplx_t cdiv(cplx_t a, cplx_t b);
    real m;
    m = b.re * b.re + b.im * b.im;
    return cx((a.re * b.re + a.im * b.im) / m, (a.im * b.re - a.re * b.im) / m);
  endfunction

  function automatic cplx_t pole(int j);
    return cx(p_re[j], p_im[j]);
  endfunction

  // exp(p_j dt), dt in ps
  function automatic cplx_t pexp(int j, real dt);
    real m;
    m = $exp(p_re[j] * dt);
    if (p_im[j] == 0.0) return cx(m, 0.0);
    return cx(m * $cos(p_im[j] * dt), m * $sin(p_im[j] * dt));
  endfunction

  // --- nets ----------------------------------------------------------------------------------
  function automatic net_t net_zero(real t_r);
    net_t n;
    n.t_r = t_r;
    for (int j = 0; j < NPM; j++) begin
      n.c_re[j] = 0.0;
      n.c_im[j] = 0.0;
    end
    return n;
  endfunction

  // v(t) = Re sum_j c_j exp(p_j (t - t_r))
  function automatic real net_v(net_t n, real t);
    real v;
    cplx_t e;
    v = 0.0;
    for (int j = 0; j < np; j++) begin
      if (n.c_re[j] != 0.0 || n.c_im[j] != 0.0) begin
        e = pexp(j, t - n.t_r);
        v += n.c_re[j] * e.re - n.c_im[j] * e.im;
      end
    end
    return v;
  endfunction

  // c_j <- c_j exp(p_j (t_e - t_r)), t_r <- t_e: the same waveform, referred to t_e
  function automatic net_t net_move(net_t n, real t_e);
    net_t m;
    cplx_t e, c;
    m.t_r = t_e;
    for (int j = 0; j < NPM; j++) begin
      if (j < np && (n.c_re[j] != 0.0 || n.c_im[j] != 0.0)) begin
        e = pexp(j, t_e - n.t_r);
        c = cmul(cx(n.c_re[j], n.c_im[j]), e);
        m.c_re[j] = c.re;
        m.c_im[j] = c.im;
      end else begin
        m.c_re[j] = 0.0;
        m.c_im[j] = 0.0;
      end
    end
    return m;
  endfunction

  // --- slicer trim and delay-line tables: linear interpolation between tabled codes ----------
  function automatic real interp(real x, real xs[$], real ys[$]);
    int k;
    if (x <= xs[0]) return ys[0];
    for (k = 1; k < xs.size(); k++)
      if (x <= xs[k]) return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1]);
    return ys[xs.size() - 1];
  endfunction

  // pad-referred threshold of a slicer at trim code c (V)
  function automatic real sl_thr_at(int c);
    return interp(real'(c), sl_code, sl_thr_v);
  endfunction

  // delay added by dly_line at code c against code 0 (ps)
  function automatic real ck_dly_at(int c);
    return interp(real'(c), ck_code, ck_dly_ps);
  endfunction

  // Q(x) = erfc(x / sqrt 2) / 2, erfc from its Chebyshev fit (fractional error < 1.2e-7)
  function automatic real qfunc(real x);
    real z, t, r;
    z = (x < 0 ? -x : x) / 1.4142135623730951;
    t = 1.0 / (1.0 + 0.5 * z);
    r = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 +
        t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 +
        t * (-0.82215223 + t * 0.17087277)))))))));
    return 0.5 * (x >= 0 ? r : 2.0 - r);
  endfunction

  // Timing margin at a bit error ratio of 1e-12 from an eye on a grid: v[i nph + m] is the
  // distance of UI i from the threshold at phase m / nph (V), sig_n the noise sigma (V), sig_j the
  // jitter sigma in grid points. At each phase
  //     BER(m) = 1/N sum_i E_j[ Q(s_i v_i(m + j) / sig_n) ],   j ~ N(0, sig_j), -8..8 sigma
  //     in steps of sig_j / 2 (the tail to 8 sigma: 1e-12 lies at 7 sigma),
  // s_i the sign of UI i at the best phase (the largest smallest |v|), v interpolated linearly
  // between grid points. The margin is the width, in UI, of the run of phases about the best one
  // where BER <= 1e-12 (0 if the best phase exceeds it). h_best: the smallest |v| at the best phase.
  function automatic real bathtub_ui(real v[$], int nbits, int nph, real sig_n, real sig_j,
                                     output real h_best);
    int best, lo, hi;
    real ber[$];
    best = 0;
    h_best = -1e9;
    for (int m = 0; m < nph; m++) begin
      real h;
      h = 1e9;
      for (int i = 0; i < nbits; i++) begin
        real a;
        a = v[i * nph + m];
        if (a < 0.0) a = -a;
        if (a < h) h = a;
      end
      if (h > h_best) begin
        h_best = h;
        best = m;
      end
    end
    for (int m = 0; m < nph; m++) begin
      real acc, wsum;
      acc = 0.0;
      wsum = 0.0;
      for (int jj = -16; jj <= 16; jj++) begin
        real ph, fr, w;
        int m0;
        w = $exp(-0.5 * (real'(jj) / 2.0) ** 2);
        ph = real'(m) + sig_j * real'(jj) / 2.0;
        m0 = int'($floor(ph));
        fr = ph - real'(m0);
        for (int i = 0; i < nbits; i++) begin
          int ia;
          real va, vb, sk;
          ia = i * nph + m0;
          if (ia < 0 || ia + 1 >= nbits * nph) continue;
          va = v[ia];
          vb = v[ia + 1];
          sk = v[i * nph + best] >= 0.0 ? 1.0 : -1.0;
          acc += w * qfunc(sk * (va + (vb - va) * fr) / sig_n) / real'(nbits);
        end
        wsum += w;
      end
      ber.push_back(acc / wsum);
    end
    if (ber[best] > 1e-12) return 0.0;
    lo = best;
    hi = best;
    while (lo > 0 && ber[lo - 1] <= 1e-12) lo--;
    while (hi < nph - 1 && ber[hi + 1] <= 1e-12) hi++;
    return real'(hi - lo + 1) / real'(nph);
  endfunction

  // --- seeded noise: xorshift64* uniform, Box-Muller normal -----------------------------------
  function automatic longint unsigned rng_next(inout longint unsigned s);
    s ^= s >> 12;
    s ^= s << 25;
    s ^= s >> 27;
    return s * 64'h2545F4914F6CDD1D;
  endfunction

  function automatic real rng_uniform(inout longint unsigned s);
    longint unsigned r;
    r = rng_next(s);
    return (real'(r >> 11) + 0.5) / 9007199254740992.0;   // (0, 1)
  endfunction

  function automatic real rng_normal(inout longint unsigned s);
    real u1, u2;
    u1 = rng_uniform(s);
    u2 = rng_uniform(s);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic longint unsigned rng_seed(int seed, int stream);
    longint unsigned s;
    s = 64'h9E3779B97F4A7C15 * longint'(seed + 1) ^ (64'hD1B54A32D192ED03 * longint'(stream + 7));
    if (s == 0) s = 64'h1;
    for (int k = 0; k < 8; k++) void'(rng_next(s));
    return s;
  endfunction

  // a number as written in the file: digits, sign, point and exponent only
  function automatic bit is_number(string s);
    for (int i = 0; i < s.len(); i++)
      if (!((s.getc(i) >= "0" && s.getc(i) <= "9") || s.getc(i) == "." || s.getc(i) == "-" ||
            s.getc(i) == "+" || s.getc(i) == "e" || s.getc(i) == "E")) return 0;
    return s.len() > 0;
  endfunction

  // --- plusargs: comma-separated numbers ---------------------------------------------------
  function automatic void parse_list(string s, string what, output real vals[$]);
    int st;
    real x;
    vals.delete();
    st = 0;
    for (int i = 0; i <= s.len(); i++)
      if (i == s.len() || s.getc(i) == ",") begin
        if (i == st || !is_number(s.substr(st, i - 1)) || $sscanf(s.substr(st, i - 1), "%g", x) != 1)
          $fatal(1, "+%s=%s does not read as numbers", what, s);
        vals.push_back(x);
        st = i + 1;
      end
  endfunction

  // --- parameter file ---------------------------------------------------------------------
  function automatic bit is_indexed(string name, string stem, output int k);
    string rest;
    if (name.len() <= stem.len()) return 0;
    if (name.substr(0, stem.len() - 1) != stem) return 0;
    rest = name.substr(stem.len(), name.len() - 1);
    for (int i = 0; i < rest.len(); i++)
      if (rest.getc(i) < "0" || rest.getc(i) > "9") return 0;
    k = rest.atoi();
    return 1;
  endfunction

  function automatic bit known_name(string name);
    string scalars[$] = '{"drv_v1_v", "drv_v0_v", "drv_tau_s", "drv_rout_ohm", "drv_delay_s",
                          "ch_td_s", "ch_d", "ch_n", "pad_dc_v", "pad_quiet_v", "fe_gain",
                          "fe_pole_hz", "sl_ncodes", "sl_noise_v", "sl_meta_v", "sl_tap_s",
                          "ck_path_s", "ck_ncodes", "ck_spacing_s", "ck_jitter_s", "ck_amp_s",
                          "ck_div_s"};
    string stems[$] = '{"ch_p_re_", "ch_p_im_", "ch_r_re_", "ch_r_im_", "sl_code_", "sl_thr_",
                        "ck_code_", "ck_dly_"};
    int k;
    foreach (scalars[i]) if (name == scalars[i]) return 1;
    foreach (stems[i]) if (is_indexed(name, stems[i], k)) return 1;
    return 0;
  endfunction

  function automatic real need(ref real prm[string], input string name);
    if (!prm.exists(name)) $fatal(1, "lane_pkg: parameter %s missing from the parameter file", name);
    return prm[name];
  endfunction

  function automatic void load_params(string fname);
    int fd, line_no, k;
    string line, name, tok;
    string toks[$];
    real v;
    real prm[string];
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "lane_pkg: cannot open parameter file '%s'", fname);
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      line_no++;
      for (int i = 0; i < line.len(); i++)
        if (line.getc(i) == "#") begin
          line = (i == 0) ? "" : line.substr(0, i - 1);
          break;
        end
      toks.delete();
      tok = "";
      for (int i = 0; i <= line.len(); i++) begin
        byte ch;
        ch = (i < line.len()) ? line.getc(i) : " ";
        if (ch == " " || ch == "\t" || ch == "\n" || ch == "\r") begin
          if (tok.len() > 0) toks.push_back(tok);
          tok = "";
        end else tok = {tok, string'(ch)};
      end
      if (toks.size() == 0) continue;
      name = toks[0];
      if (toks.size() != 2 || !is_number(toks[1]) || $sscanf(toks[1], "%g", v) != 1)
        $fatal(1, "lane_pkg: %s line %0d does not read as `name value`: %s", fname, line_no, line);
      if (!known_name(name)) $fatal(1, "lane_pkg: %s line %0d: unknown parameter %s", fname, line_no, name);
      if (prm.exists(name)) $fatal(1, "lane_pkg: %s line %0d: %s given twice", fname, line_no, name);
      prm[name] = v;
    end
    $fclose(fd);

    drv_v1_v = need(prm, "drv_v1_v");
    drv_v0_v = need(prm, "drv_v0_v");
    drv_tau_ps = need(prm, "drv_tau_s") * 1e12;
    drv_rout_ohm = need(prm, "drv_rout_ohm");
    drv_delay_ps = need(prm, "drv_delay_s") * 1e12;
    ch_td_ps = need(prm, "ch_td_s") * 1e12;
    ch_d = need(prm, "ch_d");
    ch_n = int'(need(prm, "ch_n"));
    pad_dc_v = need(prm, "pad_dc_v");
    pad_quiet_v = need(prm, "pad_quiet_v");
    fe_gain = need(prm, "fe_gain");
    fe_pole_hz = need(prm, "fe_pole_hz");
    sl_ncodes = int'(need(prm, "sl_ncodes"));
    sl_noise_v = need(prm, "sl_noise_v");
    sl_meta_v = need(prm, "sl_meta_v");
    sl_tap_ps = need(prm, "sl_tap_s") * 1e12;
    ck_path_ps = need(prm, "ck_path_s") * 1e12;
    ck_ncodes = int'(need(prm, "ck_ncodes"));
    ck_spacing_ps = need(prm, "ck_spacing_s") * 1e12;
    ck_jitter_ps = need(prm, "ck_jitter_s") * 1e12;
    ck_amp_ps = need(prm, "ck_amp_s") * 1e12;
    ck_div_ps = need(prm, "ck_div_s") * 1e12;

    if (drv_tau_ps <= 0.0 || fe_pole_hz <= 0.0 || fe_gain <= 0.0)
      $fatal(1, "lane_pkg: drv_tau_s, fe_pole_hz and fe_gain must be positive");
    if (ch_n < 1 || ch_n > NPM - 3) $fatal(1, "lane_pkg: ch_n = %0d out of 1..%0d", ch_n, NPM - 3);
    if (sl_ncodes < 2 || ck_ncodes < 2) $fatal(1, "lane_pkg: sl_ncodes and ck_ncodes need >= 2 rows");

    // poles: DC, droop, channel, front end (rad/s -> 1/ps)
    np = ch_n + 3;
    P_FE = ch_n + 2;
    for (int j = 0; j < NPM; j++) begin
      p_re[j] = 0.0;
      p_im[j] = 0.0;
      ch_r_re[j] = 0.0;
      ch_r_im[j] = 0.0;
    end
    p_re[P_DRV] = -1.0 / drv_tau_ps;
    for (int i = 0; i < ch_n; i++) begin
      p_re[P_CH + i] = need(prm, $sformatf("ch_p_re_%0d", i)) * 1e-12;
      p_im[P_CH + i] = need(prm, $sformatf("ch_p_im_%0d", i)) * 1e-12;
      ch_r_re[i] = need(prm, $sformatf("ch_r_re_%0d", i)) * 1e-12;
      ch_r_im[i] = need(prm, $sformatf("ch_r_im_%0d", i)) * 1e-12;
      if (p_re[P_CH + i] >= 0.0) $fatal(1, "lane_pkg: channel pole %0d is not stable", i);
    end
    p_re[P_FE] = -6.283185307179586 * fe_pole_hz * 1e-12;

    sl_code.delete();
    sl_thr_v.delete();
    for (int i = 0; i < sl_ncodes; i++) begin
      sl_code.push_back(need(prm, $sformatf("sl_code_%0d", i)));
      sl_thr_v.push_back(need(prm, $sformatf("sl_thr_%0d", i)));
      if (i > 0 && sl_code[i] <= sl_code[i - 1]) $fatal(1, "lane_pkg: sl_code_K not rising");
    end
    for (int i = 2; i < sl_ncodes; i++)
      if ((sl_thr_v[i] - sl_thr_v[i - 1]) * (sl_thr_v[1] - sl_thr_v[0]) < 0.0)
        $fatal(1, "lane_pkg: sl_thr_K not monotonic");
    ck_code.delete();
    ck_dly_ps.delete();
    for (int i = 0; i < ck_ncodes; i++) begin
      ck_code.push_back(need(prm, $sformatf("ck_code_%0d", i)));
      ck_dly_ps.push_back(need(prm, $sformatf("ck_dly_%0d", i)) * 1e12);
      if (i > 0 && ck_code[i] <= ck_code[i - 1]) $fatal(1, "lane_pkg: ck_code_K not rising");
    end
    // indexed names beyond the counts are unknown parameters too
    foreach (prm[nm]) begin
      if ((is_indexed(nm, "ch_p_re_", k) || is_indexed(nm, "ch_p_im_", k) ||
           is_indexed(nm, "ch_r_re_", k) || is_indexed(nm, "ch_r_im_", k)) && k >= ch_n)
        $fatal(1, "lane_pkg: %s beyond ch_n = %0d", nm, ch_n);
      if ((is_indexed(nm, "sl_code_", k) || is_indexed(nm, "sl_thr_", k)) && k >= sl_ncodes)
        $fatal(1, "lane_pkg: %s beyond sl_ncodes = %0d", nm, sl_ncodes);
      if ((is_indexed(nm, "ck_code_", k) || is_indexed(nm, "ck_dly_", k)) && k >= ck_ncodes)
        $fatal(1, "lane_pkg: %s beyond ck_ncodes = %0d", nm, ck_ncodes);
    end
    loaded = 1;
  endfunction

  // Channel DC gain H(0) = d - sum_i r_i / p_i (for the report)
  function automatic real ch_dc_gain();
    cplx_t s;
    s = cx(ch_d, 0.0);
    for (int i = 0; i < ch_n; i++) begin
      cplx_t q;
      q = cdiv(cx(ch_r_re[i], ch_r_im[i]), pole(P_CH + i));
      s.re -= q.re;
      s.im -= q.im;
    end
    return s.re;
  endfunction

endpackage
