// rnm_pkg -- parameters of romsa's real-number model (doc/model.md) and the
// closed-form pieces its blocks share.
// Units are SI (s, V, A, Hz, F, Ohm).  Simulation time is ps (`timescale
// 1ps/1fs), so each block converts at its delays: t = $realtime * 1e-12.
`timescale 1ps/1fs
package rnm_pkg;
  localparam int NBAND = 32;          // band 0..31
  localparam int NCODE = 32;          // trim code 0..31 (trim[4:0])
  localparam string NCODE_WHY = {"the trim has 32 codes, trim[4:0]; a file of 16 codes is from the ",
                                 "4-bit trim: regenerate it with model/fit.py"};
  localparam int NGRID = 16;          // vc points a band, at most

  // ---- parameters, names as in doc/model.md ----
  real t_ref, ring_slew_ratio, samp_delay, samp_kick, gm_offset;
  real lf_r, lf_c1, lf_c2, lf_dv, pfd_offset, pfd_min_pulse, div_delay;
  real samp_acq_up, samp_acq_dn;          // share of a step one pulse keeps
  real samp_acq_even;                     // the capture's even part (1/V)
  // the control's common-mode path, optional as a set (absent: none)
  real ring_cm_gain = 0.0, gm_cm_k = 0.0, cm_tau = 1e-9;
  int  ring_f_n   [NBAND];                // ring_f: band vc f (grid, sorted by vc)
  real ring_f_vc  [NBAND][NGRID];
  real ring_f_hz  [NBAND][NGRID];
  int  ring_amp_n [NBAND];                // ring_amp: band vc a
  real ring_amp_vc[NBAND][NGRID];
  real ring_amp_v [NBAND][NGRID];
  bit  gm_set     [NCODE];                // gm: code g isat
  real gm_g       [NCODE];
  real gm_isat    [NCODE];
  bit  pfd_d_set  [NBAND];                // pfd_d: band d
  real pfd_d_s    [NBAND];
  bit  cp_i_set   [NCODE];                // cp_i: code i
  real cp_i_a     [NCODE];
  bit  loaded = 0;

  // ------------------------------------------------------------------
  // Parameter file: "name value ..." a line, '#' starts a comment.  Any
  // unknown name, missing parameter or line that does not parse stops the
  // run with $fatal (both simulators agree on $fgets and string methods;
  // $sscanf's return count differs, so numbers are checked by hand).
  // ------------------------------------------------------------------
  function automatic bit is_space(byte c);
    // codes, not escapes: Icarus reads "\r" as "r"
    return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // [+-] digits [. digits] [(e|E) [+-] digits], at least one mantissa digit
  function automatic bit is_real_token(string s);
    int i = 0, n = s.len(), nd = 0;
    if (n == 0) return 0;
    if (s[i] == "+" || s[i] == "-") i++;
    while (i < n && is_digit(s[i])) begin i++; nd++; end
    if (i < n && s[i] == ".") begin
      i++;
      while (i < n && is_digit(s[i])) begin i++; nd++; end
    end
    if (nd == 0) return 0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      nd = 0;
      while (i < n && is_digit(s[i])) begin i++; nd++; end
      if (nd == 0) return 0;
    end
    return i == n;
  endfunction

  function automatic bit is_int_token(string s);
    int i = 0, n = s.len();
    if (n == 0) return 0;
    while (i < n) begin
      if (!is_digit(s[i])) return 0;
      i++;
    end
    return 1;
  endfunction

  // s has passed is_real_token
  function automatic real to_real(string s);
    real v;
    void'($sscanf(s, "%f", v));
    return v;
  endfunction

  // insert a point into a band's grid, kept sorted by vc; 0 on a repeated vc
  function automatic bit ring_f_put(int band, real x, real y);
    int i;
    if (ring_f_n[band] >= NGRID) return 0;
    for (i = 0; i < ring_f_n[band]; i++) if (ring_f_vc[band][i] == x) return 0;
    for (i = ring_f_n[band]; i > 0 && ring_f_vc[band][i-1] > x; i--) begin
      ring_f_vc[band][i] = ring_f_vc[band][i-1];
      ring_f_hz[band][i] = ring_f_hz[band][i-1];
    end
    ring_f_vc[band][i] = x;
    ring_f_hz[band][i] = y;
    ring_f_n[band]++;
    return 1;
  endfunction

  function automatic bit ring_amp_put(int band, real x, real y);
    int i;
    if (ring_amp_n[band] >= NGRID) return 0;
    for (i = 0; i < ring_amp_n[band]; i++) if (ring_amp_vc[band][i] == x) return 0;
    for (i = ring_amp_n[band]; i > 0 && ring_amp_vc[band][i-1] > x; i--) begin
      ring_amp_vc[band][i] = ring_amp_vc[band][i-1];
      ring_amp_v[band][i] = ring_amp_v[band][i-1];
    end
    ring_amp_vc[band][i] = x;
    ring_amp_v[band][i] = y;
    ring_amp_n[band]++;
    return 1;
  endfunction

  task automatic read_params(input string file);
    int    fd, ln, i, st, nt, key;
    string line, name, where;
    string tok [8];
    real   v [8];
    bit    seen [16];
    int    si;
    string scalars [16] = '{"t_ref", "ring_slew_ratio", "samp_delay", "samp_kick",
                            "gm_offset", "lf_r", "lf_c1", "lf_c2", "lf_dv",
                            "pfd_offset", "pfd_min_pulse", "div_delay",
                            "samp_acq_up", "samp_acq_dn", "samp_acq_even", ""};
    bit    cm_seen [3];
    for (i = 0; i < 16; i++) seen[i] = 0;
    for (i = 0; i < 3; i++) cm_seen[i] = 0;
    ring_cm_gain = 0.0; gm_cm_k = 0.0; cm_tau = 1e-9;
    for (i = 0; i < NBAND; i++) begin
      ring_f_n[i] = 0; ring_amp_n[i] = 0; pfd_d_set[i] = 0;
    end
    for (i = 0; i < NCODE; i++) begin gm_set[i] = 0; cp_i_set[i] = 0; end
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "romsa_model: cannot open parameter file '%s'", file);
    ln = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      ln++;
      $sformat(where, "%s:%0d", file, ln);
      // split into tokens up to a '#'
      nt = 0;
      st = -1;
      for (i = 0; i <= line.len(); i++) begin
        if (i == line.len() || is_space(line[i]) || line[i] == "#") begin
          if (st >= 0) begin
            if (nt == 8) $fatal(1, "romsa_model: %s: too many fields: %s", where, line);
            tok[nt] = line.substr(st, i - 1);
            nt++;
            st = -1;
          end
          if (i < line.len() && line[i] == "#") break;
        end else if (st < 0) st = i;
      end
      if (nt == 0) continue;
      name = tok[0];
      for (i = 1; i < nt; i++) begin
        if (!is_real_token(tok[i]))
          $fatal(1, "romsa_model: %s: cannot parse '%s' (not a number: '%s')", where, name, tok[i]);
        v[i] = to_real(tok[i]);
      end
      si = -1;
      for (i = 0; scalars[i] != ""; i++) if (name == scalars[i]) si = i;
      if (si >= 0) begin
        // a scalar: name value
        if (nt != 2) $fatal(1, "romsa_model: %s: cannot parse '%s': want '%s VALUE'", where, name, name);
        if (seen[si]) $fatal(1, "romsa_model: %s: '%s' given twice", where, name);
        seen[si] = 1;
        case (si)    // the order of scalars[]
          0:  t_ref = v[1];
          1:  ring_slew_ratio = v[1];
          2:  samp_delay = v[1];
          3:  samp_kick = v[1];
          4:  gm_offset = v[1];
          5:  lf_r = v[1];
          6:  lf_c1 = v[1];
          7:  lf_c2 = v[1];
          8:  lf_dv = v[1];
          9:  pfd_offset = v[1];
          10: pfd_min_pulse = v[1];
          11: div_delay = v[1];
          12: samp_acq_up = v[1];
          13: samp_acq_dn = v[1];
          14: samp_acq_even = v[1];
          default: ;
        endcase
      end else if (name == "ring_cm_gain" || name == "gm_cm_k" || name == "cm_tau") begin
        // the common-mode path: name value
        if (nt != 2) $fatal(1, "romsa_model: %s: cannot parse '%s': want '%s VALUE'", where, name, name);
        key = name == "ring_cm_gain" ? 0 : name == "gm_cm_k" ? 1 : 2;
        if (cm_seen[key]) $fatal(1, "romsa_model: %s: '%s' given twice", where, name);
        cm_seen[key] = 1;
        if (key == 0) ring_cm_gain = v[1];
        else if (key == 1) gm_cm_k = v[1];
        else cm_tau = v[1];
      end else if (name == "ring_f" || name == "ring_amp" || name == "gm") begin
        // a table of two values a key: name key x y
        if (nt != 4 || !is_int_token(tok[1]))
          $fatal(1, "romsa_model: %s: cannot parse '%s': want '%s KEY X Y'", where, name, name);
        key = int'(v[1]);
        if (name == "gm") begin
          if (key >= NCODE) $fatal(1, "romsa_model: %s: gm code %0d out of 0..%0d", where, key, NCODE - 1);
          if (gm_set[key]) $fatal(1, "romsa_model: %s: gm code %0d given twice", where, key);
          if (v[3] <= 0.0 || v[2] < 0.0) $fatal(1, "romsa_model: %s: gm needs g >= 0 and isat > 0", where);
          gm_g[key] = v[2];
          gm_isat[key] = v[3];
          gm_set[key] = 1;
        end else begin
          if (key >= NBAND) $fatal(1, "romsa_model: %s: band %0d out of 0..31", where, key);
          if (name == "ring_f") begin
            if (v[3] <= 0.0) $fatal(1, "romsa_model: %s: ring_f must be > 0", where);
            if (!ring_f_put(key, v[2], v[3]))
              $fatal(1, "romsa_model: %s: ring_f band %0d: vc %g repeated or over %0d points", where, key, v[2], NGRID);
          end else begin
            if (v[3] <= 0.0) $fatal(1, "romsa_model: %s: ring_amp must be > 0", where);
            if (!ring_amp_put(key, v[2], v[3]))
              $fatal(1, "romsa_model: %s: ring_amp band %0d: vc %g repeated or over %0d points", where, key, v[2], NGRID);
          end
        end
      end else if (name == "pfd_d" || name == "cp_i") begin
        // a table of one value a key: name key value
        if (nt != 3 || !is_int_token(tok[1]))
          $fatal(1, "romsa_model: %s: cannot parse '%s': want '%s KEY VALUE'", where, name, name);
        key = int'(v[1]);
        if (name == "pfd_d") begin
          if (key >= NBAND) $fatal(1, "romsa_model: %s: band %0d out of 0..31", where, key);
          if (pfd_d_set[key]) $fatal(1, "romsa_model: %s: pfd_d band %0d given twice", where, key);
          if (v[2] <= 0.0) $fatal(1, "romsa_model: %s: pfd_d must be > 0", where);
          pfd_d_s[key] = v[2];
          pfd_d_set[key] = 1;
        end else begin
          if (key >= NCODE) $fatal(1, "romsa_model: %s: cp_i code %0d out of 0..%0d", where, key, NCODE - 1);
          if (cp_i_set[key]) $fatal(1, "romsa_model: %s: cp_i code %0d given twice", where, key);
          if (v[2] < 0.0) $fatal(1, "romsa_model: %s: cp_i must be >= 0", where);
          cp_i_a[key] = v[2];
          cp_i_set[key] = 1;
        end
      end else
        $fatal(1, "romsa_model: %s: unknown parameter name '%s'", where, name);
    end
    $fclose(fd);

    // every parameter is required
    for (i = 0; scalars[i] != ""; i++)
      if (!seen[i])
        $fatal(1, "romsa_model: %s: missing parameter '%s'", file, scalars[i]);
    for (i = 0; i < NBAND; i++) begin
      if (ring_f_n[i] < 3)
        $fatal(1, "romsa_model: %s: missing parameter 'ring_f' for band %0d (at least 3 vc points, has %0d)",
               file, i, ring_f_n[i]);
      if (ring_amp_n[i] < 1)
        $fatal(1, "romsa_model: %s: missing parameter 'ring_amp' for band %0d", file, i);
      if (!pfd_d_set[i])
        $fatal(1, "romsa_model: %s: missing parameter 'pfd_d' for band %0d", file, i);
    end
    for (i = 0; i < NCODE; i++) begin
      if (!gm_set[i])
        $fatal(1, "romsa_model: %s: missing parameter 'gm' for code %0d (%s)", file, i, NCODE_WHY);
      if (!cp_i_set[i])
        $fatal(1, "romsa_model: %s: missing parameter 'cp_i' for code %0d (%s)", file, i, NCODE_WHY);
    end
    // values the equations cannot take
    if (t_ref <= 0.0 || lf_r <= 0.0 || lf_c1 <= 0.0 || lf_c2 <= 0.0)
      $fatal(1, "romsa_model: %s: t_ref, lf_r, lf_c1 and lf_c2 must be > 0", file);
    if (samp_delay < 0.0 || samp_delay + pfd_offset < 0.0 || div_delay < 0.0 || pfd_min_pulse < 0.0)
      $fatal(1, "romsa_model: %s: samp_delay, samp_delay + pfd_offset, div_delay and pfd_min_pulse must be >= 0", file);
    if (ring_slew_ratio <= 0.0)
      $fatal(1, "romsa_model: %s: ring_slew_ratio must be > 0", file);
    if (samp_acq_up <= 0.0 || samp_acq_up > 1.5 || samp_acq_dn <= 0.0 || samp_acq_dn > 1.5)
      $fatal(1, "romsa_model: %s: samp_acq_up and samp_acq_dn must be in (0, 1.5]", file);
    if (samp_acq_even < -5.0 || samp_acq_even > 5.0)
      $fatal(1, "romsa_model: %s: samp_acq_even must be within +-5 /V", file);
    if ((cm_seen[0] || cm_seen[1] || cm_seen[2]) && !(cm_seen[0] && cm_seen[1] && cm_seen[2]))
      $fatal(1, "romsa_model: %s: ring_cm_gain, gm_cm_k and cm_tau come together or not at all", file);
    if (cm_tau <= 0.0)
      $fatal(1, "romsa_model: %s: cm_tau must be > 0", file);
    loaded = 1;
  endtask

  // ------------------------------------------------------------------
  // The control's trajectory between events (loop_filter: constant current)
  //   vc(u) = v0 + b u + c (1 - exp(-u/tau)),   u = time since its base
  // ------------------------------------------------------------------
  // 1 - exp(-x), without cancellation at small x
  function automatic real em1(real x);
    if (x < 1e-4 && x > -1e-4) return x * (1.0 - x * (0.5 - x / 6.0));
    return 1.0 - $exp(-x);
  endfunction

  // x - (1 - exp(-x))
  function automatic real xem1(real x);
    if (x < 1e-3 && x > -1e-3) return x * x * (0.5 - x * (1.0 / 6.0 - x / 24.0));
    return x - em1(x);
  endfunction

  function automatic real traj_v(real v0, real b, real c, real tau, real u);
    return v0 + b * u + c * em1(u / tau);
  endfunction

  // integral of vc over [0, u]
  function automatic real traj_int(real v0, real b, real c, real tau, real u);
    return v0 * u + 0.5 * b * u * u + c * tau * xem1(u / tau);
  endfunction

  // ------------------------------------------------------------------
  // Ring tuning: f linear in vc on each grid segment, end segments extended;
  // amplitude linear on its grid, held at its ends.
  // ------------------------------------------------------------------
  function automatic int ring_seg(int band, real vc);
    int j = 0;
    while (j < ring_f_n[band] - 2 && vc >= ring_f_vc[band][j+1]) j++;
    return j;
  endfunction

  function automatic real seg_f(int band, int j, real vc);
    real k;
    k = (ring_f_hz[band][j+1] - ring_f_hz[band][j]) / (ring_f_vc[band][j+1] - ring_f_vc[band][j]);
    return ring_f_hz[band][j] + k * (vc - ring_f_vc[band][j]);
  endfunction

  function automatic real ring_freq(int band, real vc);
    return seg_f(band, ring_seg(band, vc), vc);
  endfunction

  function automatic real ring_ampl(int band, real vc);
    int j = 0, n = ring_amp_n[band];
    if (n == 1 || vc <= ring_amp_vc[band][0]) return ring_amp_v[band][0];
    if (vc >= ring_amp_vc[band][n-1]) return ring_amp_v[band][n-1];
    while (vc >= ring_amp_vc[band][j+1]) j++;
    return ring_amp_v[band][j] + (ring_amp_v[band][j+1] - ring_amp_v[band][j])
           * (vc - ring_amp_vc[band][j]) / (ring_amp_vc[band][j+1] - ring_amp_vc[band][j]);
  endfunction

  // time u in [ua, ub] where a monotone stretch of the trajectory meets g
  function automatic real traj_cross(real v0, real b, real c, real tau,
                                     real ua, real ub, real g);
    real lo = ua, hi = ub, m;
    bit  up = traj_v(v0, b, c, tau, ub) > traj_v(v0, b, c, tau, ua);
    repeat (80) begin
      m = 0.5 * (lo + hi);
      if ((traj_v(v0, b, c, tau, m) < g) == up) lo = m; else hi = m;
      if (hi - lo < 1e-18) break;
    end
    return 0.5 * (lo + hi);
  endfunction

  // Ring phase (cycles) gained over [0, d] on the trajectory: exact, because
  // f is linear in vc on each piece.  vc has at most one extremum (its slope
  // b + c/tau exp(-u/tau) changes sign once), so the trajectory is cut there
  // and where it crosses an inner grid point.
  function automatic real ring_phase(int band, real v0, real b, real c, real tau, real d);
    real cut [2*NGRID+4];
    real ue, r, ua, ub, va, vb, sum;
    int  nc, k, i, j, n;
    if (d <= 0.0) return 0.0;
    if (b == 0.0 && c == 0.0) return seg_phase(band, v0, 0.0, 0.0, 1.0, 0.0, d);   // vc held
    n = ring_f_n[band];
    nc = 0;
    cut[nc++] = 0.0;
    if (c != 0.0) begin
      r = -b * tau / c;
      if (r > 0.0 && r < 1.0) begin
        ue = -tau * $ln(r);
        if (ue > 0.0 && ue < d) cut[nc++] = ue;
      end
    end
    cut[nc++] = d;
    // inner grid points inside each monotone stretch, in time order
    sum = 0.0;
    for (k = 0; k < nc - 1; k++) begin
      ua = cut[k];
      va = traj_v(v0, b, c, tau, ua);
      vb = traj_v(v0, b, c, tau, cut[k+1]);
      for (i = 1; i <= n - 2; i++) begin
        j = (vb >= va) ? i : n - 1 - i;
        if ((ring_f_vc[band][j] - va) * (ring_f_vc[band][j] - vb) < 0.0) begin
          ub = traj_cross(v0, b, c, tau, ua, cut[k+1], ring_f_vc[band][j]);
          sum += seg_phase(band, v0, b, c, tau, ua, ub);
          ua = ub;
        end
      end
      sum += seg_phase(band, v0, b, c, tau, ua, cut[k+1]);
    end
    return sum;
  endfunction

  // phase over [ua, ub], vc inside one grid segment
  function automatic real seg_phase(int band, real v0, real b, real c, real tau, real ua, real ub);
    real vm, fa, fb, k;
    int  j;
    if (ub <= ua) return 0.0;
    vm = traj_v(v0, b, c, tau, 0.5 * (ua + ub));
    j  = ring_seg(band, vm);
    fa = seg_f(band, j, traj_v(v0, b, c, tau, ua));
    fb = seg_f(band, j, traj_v(v0, b, c, tau, ub));
    if (fa <= 0.0 || fb <= 0.0)
      $fatal(1, "romsa_model: ring frequency not positive at band %0d, vc %g V: vc is far outside the ring_f grid",
             band, (fa <= 0.0) ? traj_v(v0, b, c, tau, ua) : traj_v(v0, b, c, tau, ub));
    k = (ring_f_hz[band][j+1] - ring_f_hz[band][j]) / (ring_f_vc[band][j+1] - ring_f_vc[band][j]);
    return (ring_f_hz[band][j] - k * ring_f_vc[band][j]) * (ub - ua)
           + k * (traj_int(v0, b, c, tau, ub) - traj_int(v0, b, c, tau, ua));
  endfunction

  // The time d > 0 at which the ring has gained 'need' cycles: Newton steps
  // on the phase (its slope is f), kept inside a bracket, to 1e-16 s.
  // With the common mode's term (cm_phase, cm_at: cm0 now, cmt its target)
  // in both.
  function automatic real ring_solve(int band, real v0, real b, real c, real tau, real need,
                                     real cm0 = 0.0, real cmt = 0.0);
    real lo = 0.0, hi = -1.0, d, dn, p, f;
    int  it;
    bit  cm_held;
    if (need <= 0.0) return 0.0;
    d = need / (ring_freq(band, v0) + ring_cm_gain * cm0);
    cm_held = ring_cm_gain == 0.0 || cm0 == cmt;
    if (b == 0.0 && c == 0.0 && cm_held && d > 0.0) return d;   // vc and cm held: f constant
    for (it = 0; it < 200; it++) begin
      p = ring_phase(band, v0, b, c, tau, d) + cm_phase(cm0, cmt, d);
      if (p < need) lo = d; else hi = d;
      f = ring_freq(band, traj_v(v0, b, c, tau, d)) + ring_cm_gain * cm_at(cm0, cmt, d);
      dn = d + (need - p) / f;
      if (hi >= 0.0 && (dn <= lo || dn >= hi)) dn = 0.5 * (lo + hi);
      else if (hi < 0.0 && dn <= lo) dn = 2.0 * lo;
      if (dn - d < 1e-16 && d - dn < 1e-16) return dn;
      d = dn;
    end
    $fatal(1, "romsa_model: ring phase solve did not converge (band %0d, need %g cycles)", band, need);
    return d;
  endfunction

  // ------------------------------------------------------------------
  // The control's common mode (relative to lock) moves first-order, time
  // constant cm_tau, towards its target cmt (the gm's, rnm_gm's held
  // sample through gm_cm_k), and the ring's frequency follows it at
  // ring_cm_gain:
  //   cm(u) = cmt + (cm0 - cmt) exp(-u/cm_tau),  df = ring_cm_gain cm(u)
  // ------------------------------------------------------------------
  function automatic real cm_at(real cm0, real cmt, real u);
    return cmt + (cm0 - cmt) * $exp(-u / cm_tau);
  endfunction

  // ring phase (cycles) the common mode adds over [0, d]
  function automatic real cm_phase(real cm0, real cmt, real d);
    if (d <= 0.0 || ring_cm_gain == 0.0) return 0.0;
    return ring_cm_gain * (cmt * d + (cm0 - cmt) * cm_tau * em1(d / cm_tau));
  endfunction

  // the common mode's target for a held sample VS at trim code CODE: the
  // gm's input past its offset, saturating with its output current
  //   cmt = gm_cm_k (isat/g tanh(g (vs + gm_offset) / isat))^2
  function automatic real cm_target(real vs, int code);
    real x;
    if (gm_g[code] <= 0.0) x = vs + gm_offset;
    else x = gm_isat[code] / gm_g[code] * $tanh(gm_g[code] * (vs + gm_offset) / gm_isat[code]);
    return gm_cm_k * x * x;
  endfunction
endpackage
