// digqpre -- timed real-number model of the channel (release 0.3): charge-sensitive
// preamplifier with adaptive feedback, pole-zero, semi-Gaussian shaper, buffer.
//
// The circuit it models is the architecture's (Signal path; Model); its
// equations and parameters are those of the model's interface (the interface
// of the model, Equations and Parameter file). Parameters come from a file,
// model.params, that the model bench (benches/model.py) writes from block
// simulations at one corner; each parameter below names the block run it
// comes from.
//
// Signs as the transistors: i_in is the current PULLED OUT of `in` (collected
// electrons and the detector's leakage, both positive, A). pre rises, the
// current flows INTO the shaper's input, sha and sho fall, out falls: a pulse
// at out is negative-going on its baseline.
//
// Continuous-time equations (t in s, currents in A, levels in V):
//   (1) tpre di_p/dt = i_in - i_p                      preamp's closed-loop rise
//   (2) cf dv/dt     = i_p - I_f,  dI_f/dv = G(I_f)    pre = v above its rest level;
//       so dI_f/dt = G(I_f) (i_p - I_f) / cf            the feedback current follows i_p
//       through a pole cf/G(I_f) that moves with I_f; v = V(I_f) = int_0^I_f dI / G(I)
//   (3) i_sh = k i_p + (kdc(I_f) - k) I_f               pole-zero: C1 ~ k cf_eff, M3 = kdc x M2
//   (4) y_sh = H0(s) i_sh, H0 = (1 + s tauz) / (1 + s tau0/q + (s tau0)^2)
//       sha  = sha0 - rsh y_sh                          bridged-T shaper, DC transimpedance rsh
//   (5) tau1 dy_1/dt = y_sh - y_1,  sho = sha0 - rsh y_1    the tau1 lowpass
//   (6) out = out0 + gbuf (sho - sha0)                  source follower into 1 pF
//   G(I) and kdc(I): linear between (0, 1/rf0), (50 nA, 1/rf50), (100 nA, 1/rf100)
//   (kdc0, kdc50, kdc100), on beyond 100 nA with the 50..100 nA slope, the value
//   at 0 for I < 0; G is kept at or above 1 % of the least of its three points,
//   kdc at or above 0.
//   At DC with a leakage I: I_f = i_p = I, i_sh = kdc(I) I, out = out0 - gbuf rsh kdc(I) I.
//
// Discrete form: a fixed step DT; each stage is stepped with the exact solution
// of its pole(s) for an input that is linear over the step between the values
// at the step's two ends (first-order hold), the stages in signal order so
// each takes its input's new value from the stage before. The first stage
// (1) takes the step's mean input current (the charge that came in over the
// step, integrated at every change of i_in, so an event's charge is kept
// whole at any step and any event time) held over the step. The feedback pole
// of (2) is stepped as a linear pole with G taken at the middle of the step
// (predictor-corrector): the "locally linear step where a value follows a
// state" of the interface.
//
// Start: the states start at the DC point of the mean current of the first
// step (the leakage, as ngspice's operating point starts the transistors).
//
// Noise (+noise=1, the default): series noise, a white voltage on the input
// capacitance, is a differentiated white charge: each step adds to the input
// the charge s (x[n] - x[n-1]), x a seeded normal sequence ($dist_normal,
// +seed=N). The scale s is set at start-up from the model's own discrete
// response g[j] (out per coulomb, j steps after a charge put in in one step):
// rms(out) = s sqrt(sum_j (g[j] - g[j-1])^2) and the peak per electron is
// qe max|g|, so s = enc qe max|g| / sqrt(sum_j (g[j] - g[j-1])^2) gives the
// model an ENC equal to the parameter enc (at 0 nA, where the response is
// taken). The leakage's shot noise is not modelled.
//
// Plusargs: +params=PATH (required), +noise=0|1 (default 1), +seed=N (default 1).
// Every fault of the parameter file is $fatal: vvp then exits with status 1
// (Icarus Verilog 13, checked; model/icarus.py also fails on a "FATAL" line).
`timescale 1ns/1ps

module digqpre #(parameter real DT = 0.1e-9) (input real i_in, output real out);

  localparam real QE = 1.602176634e-19;   // electron charge, C
  localparam integer NPAR = 18;

  // ---- parameters, in SI units, from the parameter file (benches/model.py) ----
  real cf;      // F    effective feedback capacitance: charge / step of pre (preamp + fbcore + fbbias, 1 pF)
  real k;       // 1    charge into shin in the fast part over the input charge (C1/Cf, effective)
  real rf0;     // ohm  small-signal feedback resistance at 0 nA (pre's decay)
  real rf50;    // ohm  at 50 nA
  real rf100;   // ohm  at 100 nA
  real kdc0;    // 1    pole-zero's slow path over the feedback's (charge into shin over Q) at 0 nA
  real kdc50;   // 1    at 50 nA
  real kdc100;  // 1    at 100 nA
  real tpre;    // s    preamp rise time constant at 1 pF (10-90 % rise of pre / 2.2)
  real rsh;     // ohm  shaper transimpedance at DC (shaper block run)
  real tau0;    // s    1/omega0 of the shaper's pair (shaper block run)
  real q;       // 1    its Q
  real tauz;    // s    its zero
  real tau1;    // s    the tau1 lowpass sha -> sho
  real sha0;    // V    sha = sho at rest, no input current
  real gbuf;    // 1    buffer gain sho -> out with the 1 pF ADC capacitor (buffer block run)
  real out0;    // V    out at rest, no leakage
  real enc;     // e-   ENC at 1 pF, no leakage (the noise bench's .noise)

  // ---- states and internal signals (readable by a bench: dut.i_f, dut.sha, ...;
  // pre above its rest level is dut.v_of(dut.i_f), eq. (2), left out of the step for speed) ----
  real i_p;     // A    preamp output current after tpre, eq. (1)
  real i_f;     // A    feedback current, eq. (2)
  real i_sh;    // A    current into shin, eq. (3)
  real xz, xzd; //      shaper pair states: z and dz/dt, H0 = (1 + s tauz) z / i_sh, eq. (4)
  real y_sh;    // A    pair output (z + tauz dz/dt); sha = sha0 - rsh y_sh
  real y_1;     // A    after tau1, eq. (5)
  real sha, sho;// V
  longint unsigned nstep;  // steps taken
  event stepped;           // fires after every step, when out holds its new value

  // ---- step constants (set up once) ----
  real a_pre;                      // exp(-DT/tpre), eq. (1) with the input held
  real ph11, ph12, ph21, ph22;     // state-transition matrix of the pair over DT, eq. (4)
  real ga1, ga2, gb1, gb2;         // its input vectors for the input at the step's start / end
  real a_1, b_1, c_1;              // tau1 pole, eq. (5): y1 = a y1 + b u(start) + c u(end)
  real g0, g50, g100, gfloor;      // feedback conductances and G's floor
  real s_noise;                    // C   noise charge scale per step
  real peak_per_e;                 // V   |out| peak per electron, from g[j]
  real x_prev;                     //     the last normal sample
  integer seed;
  integer noise_on;
  string params_path;

  // ---- input charge over the step: integrated at every change of i_in ----
  real q_acc;    // C  charge in since the step's start, up to t_last
  real i_last;   // A  i_in since t_last
  real t_last;   // s

  function real now_s();
    now_s = $realtime * 1.0e-9;            // `timescale 1ns
  endfunction

  always @(i_in) begin
    q_acc  = q_acc + i_last * (now_s() - t_last);
    t_last = now_s();
    i_last = i_in;
  end

  // ---------------------------------------------------------------------------
  // the three-point law of G(I) and kdc(I): linear in I between the block
  // runs at 0, 50 and 100 nA, beyond 100 nA with the 50..100 nA slope, the
  // value at 0 for I < 0
  function real three_point(input real i, input real y0, input real y50, input real y100);
    if (i <= 0.0)        three_point = y0;
    else if (i < 50e-9)  three_point = y0 + (y50 - y0) * i / 50e-9;
    else                 three_point = y50 + (y100 - y50) * (i - 50e-9) / 50e-9;
  endfunction

  // G(I): feedback conductance from the decay runs (rf0, rf50, rf100), never below gfloor
  function real g_of(input real i);
    real g;
    g = three_point(i, g0, g50, g100);
    g_of = (g < gfloor) ? gfloor : g;
  endfunction

  // kdc(I): the pole-zero's slow path over the feedback's, never below 0
  function real kdc_of(input real i);
    real kk;
    kk = three_point(i, kdc0, kdc50, kdc100);
    kdc_of = (kk < 0.0) ? 0.0 : kk;
  endfunction

  // integral over [0, di] of dI / (ga + s I): ln(1 + s di / ga) / s
  function real seg_v(input real ga, input real s, input real di);
    real y;
    y = s * di / ga;
    if (y < 1e-6 && y > -1e-6) seg_v = di / ga * (1.0 - y / 2.0 + y * y / 3.0);
    else                       seg_v = $ln(1.0 + y) / s;
  endfunction

  // V(I) = int_0^I dI / G(I): pre above rest when the feedback carries I, eq. (2)
  function real v_of(input real i);
    real v, s2, ic;
    if (i <= 0.0) v_of = i / g0;
    else if (i <= 50e-9) v_of = seg_v(g0, (g50 - g0) / 50e-9, i);
    else begin
      v  = seg_v(g0, (g50 - g0) / 50e-9, 50e-9);
      s2 = (g100 - g50) / 50e-9;
      if (s2 < 0.0 && g50 + s2 * (i - 50e-9) < gfloor) begin
        ic = (gfloor - g50) / s2;          // past 50 nA, where G meets its floor
        v  = v + seg_v(g50, s2, ic) + (i - 50e-9 - ic) / gfloor;
      end else
        v = v + seg_v(g50, s2, i - 50e-9);
      v_of = v;
    end
  endfunction

  // first-order pole over a step x = DT / tau with a linear input: returns
  // r = (1 - exp(-x)) / x (series for small x, where 1 - exp(-x) cancels)
  function real ratio1(input real x);
    if (x < 1e-3) ratio1 = 1.0 - x / 2.0 + x * x / 6.0 - x * x * x / 24.0 + x * x * x * x / 120.0;
    else          ratio1 = (1.0 - $exp(-x)) / x;
  endfunction

  // ---------------------------------------------------------------------------
  // one step of the chain, eqs. (1) to (6); u = the step's mean input current.
  // lin = 1 freezes G and kdc at their 0 nA values (the linear response taken
  // at start-up for the noise scale).
  task chain_step(input real u, input integer lin);
    real ip0, if0, ifp, ish0, ysh0, g, x, a, r, z1, zd1;
    ip0  = i_p;  if0 = i_f;  ish0 = i_sh;  ysh0 = y_sh;
    // (1) tpre pole, input held: i_p <- a i_p + (1 - a) u
    i_p = a_pre * ip0 + (1.0 - a_pre) * u;
    // (2) feedback pole cf/G: exact for i_p linear over the step, G from the
    // predictor's middle of the step (G(0) when linear)
    g = lin ? g0 : g_of(if0);
    x = DT * g / cf;  a = $exp(-x);  r = ratio1(x);
    ifp = a * if0 + (r - a) * ip0 + (1.0 - r) * i_p;
    if (!lin) begin
      g = g_of(0.5 * (if0 + ifp));
      x = DT * g / cf;  a = $exp(-x);  r = ratio1(x);
      ifp = a * if0 + (r - a) * ip0 + (1.0 - r) * i_p;
    end
    i_f = ifp;
    // (3) pole-zero: the shaper gets k i_p + (kdc(I_f) - k) I_f
    i_sh = k * i_p + ((lin ? kdc0 : kdc_of(i_f)) - k) * i_f;
    // (4) the pair with its zero: x <- Phi x + Ga i_sh(start) + Gb i_sh(end)
    z1  = ph11 * xz + ph12 * xzd + ga1 * ish0 + gb1 * i_sh;
    zd1 = ph21 * xz + ph22 * xzd + ga2 * ish0 + gb2 * i_sh;
    xz = z1;  xzd = zd1;
    y_sh = xz + tauz * xzd;
    // (5) tau1 pole, input linear over the step
    y_1 = a_1 * y_1 + b_1 * ysh0 + c_1 * y_sh;
  endtask

  // levels from the states, eqs. (4), (5), (6)
  task levels();
    sha  = sha0 - rsh * y_sh;
    sho  = sha0 - rsh * y_1;
    out  = out0 + gbuf * (sho - sha0);
  endtask

  // the DC point for a constant input current u
  task set_dc(input real u);
    i_p = u;  i_f = u;  i_sh = kdc_of(u) * u;
    xz = i_sh;  xzd = 0.0;  y_sh = i_sh;  y_1 = i_sh;
  endtask

  // ---------------------------------------------------------------------------
  // parameter file: "name value" a line, SI units, '#' starts a comment line
  // (also after a value); each of the 18 names exactly once; a finite number;
  // > 0 except out0 (any) and enc (>= 0). Any fault is fatal.
  // the names, in the interface's order
  function string par_name(input integer i);
    string names[0:NPAR-1];
    names = '{"cf", "k", "rf0", "rf50", "rf100", "kdc0", "kdc50", "kdc100", "tpre",
              "rsh", "tau0", "q", "tauz", "tau1", "sha0", "gbuf", "out0", "enc"};
    par_name = names[i];
  endfunction

  function integer par_index(input string name);
    integer i;
    par_index = -1;
    for (i = 0; i < NPAR; i = i + 1) if (name == par_name(i)) par_index = i;
  endfunction

  task read_params(input string path);
    integer fd, n, lineno, idx, i;
    string line, name, rest;
    real v;
    real pv[0:NPAR-1];
    integer seen[0:NPAR-1];
    for (i = 0; i < NPAR; i = i + 1) begin pv[i] = 0.0; seen[i] = 0; end
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "digqpre: parameter file %s: can't be opened", path);
    lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno = lineno + 1;
      name = "";  rest = "";
      n = $sscanf(line, "%s %f %s", name, v, rest);
      if (n <= 0 || name[0] == 8'h23) continue;          // blank or comment line
      idx = par_index(name);
      if (idx < 0)
        $fatal(1, "digqpre: %s line %0d: unknown name '%s'", path, lineno, name);
      if (n < 2)
        $fatal(1, "digqpre: %s line %0d: the value of %s is missing or not a number", path, lineno, name);
      if (n > 2 && rest[0] != 8'h23)
        $fatal(1, "digqpre: %s line %0d: %s: '%s' after the value is not a number", path, lineno, name, rest);
      if (v != v || v > 1.0e300 || v < -1.0e300)
        $fatal(1, "digqpre: %s line %0d: %s is not a finite number", path, lineno, name);
      if (seen[idx])
        $fatal(1, "digqpre: %s line %0d: %s given again (line %0d had it first)", path, lineno, name, seen[idx]);
      seen[idx] = lineno;
      pv[idx] = v;
    end
    $fclose(fd);
    for (i = 0; i < NPAR; i = i + 1) begin
      if (!seen[i]) $fatal(1, "digqpre: %s: %s is missing", path, par_name(i));
      if (i == 16) ;                                        // out0: any level
      else if (i == 17) begin
        if (pv[i] < 0.0) $fatal(1, "digqpre: %s: enc = %g is out of range (must be >= 0)", path, pv[i]);
      end else if (!(pv[i] > 0.0))
        $fatal(1, "digqpre: %s: %s = %g is out of range (must be > 0)", path, par_name(i), pv[i]);
    end
    cf = pv[0];  k = pv[1];  rf0 = pv[2];  rf50 = pv[3];  rf100 = pv[4];
    kdc0 = pv[5];  kdc50 = pv[6];  kdc100 = pv[7];  tpre = pv[8];  rsh = pv[9];
    tau0 = pv[10];  q = pv[11];  tauz = pv[12];  tau1 = pv[13];  sha0 = pv[14];
    gbuf = pv[15];  out0 = pv[16];  enc = pv[17];
  endtask

  // ---------------------------------------------------------------------------
  // step constants
  task setup();
    real w, sig, d, xx, c, s, e, m11, m12, m21, m22, ai11, ai12, ai21, ai22;
    real p11, p12, p21, p22, n11, n12, n21, n22, r;
    if (DT <= 0.0 || DT * 1e12 - $rtoi(DT * 1e12 + 0.5) > 1e-6 || DT * 1e12 - $rtoi(DT * 1e12 + 0.5) < -1e-6)
      $fatal(1, "digqpre: DT = %g s must be a positive whole number of ps (`timescale 1ns/1ps)", DT);
    a_pre = $exp(-DT / tpre);
    g0 = 1.0 / rf0;  g50 = 1.0 / rf50;  g100 = 1.0 / rf100;
    gfloor = 0.01 * ((g0 < g50) ? ((g0 < g100) ? g0 : g100) : ((g50 < g100) ? g50 : g100));
    // (4): A = [[0, 1], [-w^2, -w/q]], B = [0, w^2], w = 1/tau0. exp(A t) =
    // e^(sig t) (c I + s (A - sig I)), sig = -w/(2q), d = sig^2 - w^2:
    //   q > 0.5 (d < 0): c = cos(om t), s = sin(om t)/om, om = sqrt(-d)
    //   q < 0.5 (d > 0): c = cosh(be t), s = sinh(be t)/be, be = sqrt(d)
    //   q = 0.5 and near it (|d| t^2 < 1e-4): the series c = 1 + d t^2/2 + d^2 t^4/24,
    //   s = t (1 + d t^2/6 + d^2 t^4/120), which both closed forms approach
    w = 1.0 / tau0;  sig = -w / (2.0 * q);  d = sig * sig - w * w;  xx = d * DT * DT;
    if (xx < 1e-4 && xx > -1e-4) begin
      c = 1.0 + xx / 2.0 + xx * xx / 24.0;  s = DT * (1.0 + xx / 6.0 + xx * xx / 120.0);
    end else if (d < 0.0) begin
      c = $cos($sqrt(-d) * DT);  s = $sin($sqrt(-d) * DT) / $sqrt(-d);
    end else begin
      c = $cosh($sqrt(d) * DT);  s = $sinh($sqrt(d) * DT) / $sqrt(d);
    end
    e = $exp(sig * DT);
    ph11 = e * (c + s * (0.0 - sig));  ph12 = e * s;
    ph21 = e * s * (-w * w);           ph22 = e * (c + s * (-w / q - sig));
    // input of the step, linear from u0 to u1: x(DT) = Phi x0 + M0 B u0 + (M1/DT) B (u1 - u0),
    // M0 = int_0^DT e^(A s) ds = A^-1 (Phi - I), M1 = DT M0 - A^-1 (DT Phi - M0)
    ai11 = -1.0 / (q * w);  ai12 = -1.0 / (w * w);  ai21 = 1.0;  ai22 = 0.0;   // A^-1
    m11 = ai11 * (ph11 - 1.0) + ai12 * ph21;  m12 = ai11 * ph12 + ai12 * (ph22 - 1.0);
    m21 = ai21 * (ph11 - 1.0) + ai22 * ph21;  m22 = ai21 * ph12 + ai22 * (ph22 - 1.0);
    p11 = DT * ph11 - m11;  p12 = DT * ph12 - m12;  p21 = DT * ph21 - m21;  p22 = DT * ph22 - m22;
    n11 = DT * m11 - (ai11 * p11 + ai12 * p21);  n12 = DT * m12 - (ai11 * p12 + ai12 * p22);
    n21 = DT * m21 - (ai21 * p11 + ai22 * p21);  n22 = DT * m22 - (ai21 * p12 + ai22 * p22);
    // B = [0, w^2]: M B is the second column times w^2
    gb1 = n12 / DT * w * w;  gb2 = n22 / DT * w * w;
    ga1 = m12 * w * w - gb1;  ga2 = m22 * w * w - gb2;
    // (5): y1 = a y1 + (r - a) u0 + (1 - r) u1, r = (1 - a)/x, x = DT/tau1
    a_1 = $exp(-DT / tau1);  r = ratio1(DT / tau1);
    b_1 = r - a_1;  c_1 = 1.0 - r;
  endtask

  // noise scale from the model's own discrete response to a charge put in in
  // one step, with G and kdc at 0 nA (see the header)
  task noise_scale();
    real gj, gprev, sum2, gmax, tlong;
    longint unsigned j, nlong;
    i_p = 0.0;  i_f = 0.0;  i_sh = 0.0;  xz = 0.0;  xzd = 0.0;  y_sh = 0.0;  y_1 = 0.0;
    // long enough for every pole to die out: 20 x the fast ones, 15 x cf rf0
    tlong = 20.0 * (tpre + tau0 / q + 2.0 * tau0 + tauz + tau1) + 15.0 * cf * rf0;
    nlong = $rtoi(tlong / DT) + 10;
    if (nlong > 64'd50000000)
      $fatal(1, "digqpre: the response takes %0d steps to die out (cf rf0 = %g s): parameters out of range", nlong, cf * rf0);
    gprev = 0.0;  sum2 = 0.0;  gmax = 0.0;
    for (j = 0; j < nlong; j = j + 1) begin
      chain_step((j == 0) ? 1.0 / DT : 0.0, 1);            // 1 C in the first step
      gj = -gbuf * rsh * y_1;                                // out - out0 per coulomb
      sum2 = sum2 + (gj - gprev) * (gj - gprev);
      if (gj < 0.0 && -gj > gmax) gmax = -gj;
      if (gj > 0.0 &&  gj > gmax) gmax = gj;
      gprev = gj;
    end
    sum2 = sum2 + gprev * gprev;                              // the last step back to 0
    if (!(gmax > 0.0) || !(sum2 > 0.0))
      $fatal(1, "digqpre: no response to a charge: can't scale the noise");
    peak_per_e = gmax * QE;
    s_noise = enc * QE * gmax / $sqrt(sum2);
  endtask

  function real normal();
    normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // ---------------------------------------------------------------------------
  real u, xn, dq;
  initial begin
    q_acc = 0.0;  i_last = 0.0;  t_last = 0.0;  nstep = 0;
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "digqpre: no parameter file: give +params=PATH");
    if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (noise_on != 0 && noise_on != 1) $fatal(1, "digqpre: +noise=%0d: must be 0 or 1", noise_on);
    read_params(params_path);
    setup();
    noise_scale();
    $display("digqpre: %s, DT = %g s, peak per electron %.6g uV, noise %s (charge per step %.6g C, seed %0d)",
             params_path, DT, peak_per_e * 1e6, noise_on ? "on" : "off", s_noise, seed);
    x_prev = noise_on ? normal() : 0.0;
    out = out0;  sha = sha0;  sho = sha0;
    forever begin
      #(DT * 1.0e9);
      // the step's mean input current: the charge that came in over it
      dq = q_acc + i_last * (now_s() - t_last);
      q_acc = 0.0;  t_last = now_s();
      u = dq / DT;
      if (nstep == 0) set_dc(u);                             // start at the DC point
      if (noise_on) begin
        xn = normal();
        u = u + s_noise * (xn - x_prev) / DT;                // differentiated white charge
        x_prev = xn;
      end
      chain_step(u, 0);
      levels();
      nstep = nstep + 1;
      -> stepped;
    end
  end

endmodule
