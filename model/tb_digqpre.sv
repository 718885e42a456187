// tb_digqpre -- test bench of the digqpre model (model/digqpre.sv), as the
// model's interface fixes it, run by model/icarus.py.
//
// i_in = the events + the leakage (A, positive = pulled out of `in`, as the
// transistor benches' detector and injection):
//   +events=PATH  lines "t_s q_C" (time of the edge's start, charge), in time
//                 order, each a rectangle of q / 1 ns lasting 1 ns (the
//                 transistor benches' 1 ns injection edge); '#' starts a
//                 comment line; no file = no events
//   +ileak=A      DC leakage (default 0)
//   +tleak=S      time at which the leakage steps on (default 0: present from
//                 the start, so the model starts at its DC point with it)
//   +tstop=S      end of the run (required)
//   +wave=PATH    "t_s out_V pre_V" every +decim=N steps (default 1); pre is
//                 pre above its rest level (the model's V(I_f))
//   +rec=PATH     per-event records for long runs (no waveform needed): one line
//                 per event, "t_s q_C base_V min_V tmin_s samp_V done" with base =
//                 out at the event's start, min = least out over [t, t + recwin],
//                 tmin its time, samp = out at the first step at or after
//                 t + recsamp (as an ADC sampling at a fixed time; = base when
//                 +recsamp is not given), done = 0 if the run ended inside the window;
//                 and a last line "# mean_out_V N" (out averaged over every step)
//   +recwin=S     the records' window (default 300 ns)
//   +recsamp=S    the records' sampling delay (default 0; at most +recwin)
// The model's own plusargs (+params, +noise, +seed) pass through to it.
// Every fault (a file that can't be read, a garbled line, events out of
// order or before the first step's end, a missing +tstop) is $fatal.
`timescale 1ns/1ps

module tb_digqpre #(parameter real DT = 1.0e-9);

  localparam real TEDGE = 1.0e-9;     // the injection edge: each event a 1 ns rectangle
  localparam integer NREC = 256;      // open per-event records at one time, at most

  real i_in, out;
  real i_sig, i_leak;
  integer n_active;

  digqpre #(.DT(DT)) dut (.i_in(i_in), .out(out));

  always @(i_sig or i_leak) i_in = i_sig + i_leak;

  string events_path, wave_path, rec_path;
  real ileak, tleak, tstop, recwin, recsamp;
  integer decim, fd_w, fd_r;

  function automatic real now_s();
    now_s = $realtime * 1.0e-9;
  endfunction

  // ---- per-event records: a ring of open records; the events come in time
  // order and every window is as long, so they close in the order they opened ----
  real r_t[0:NREC-1], r_q[0:NREC-1], r_base[0:NREC-1], r_min[0:NREC-1], r_tmin[0:NREC-1];
  real r_samp[0:NREC-1];
  integer r_sampled[0:NREC-1];
  integer r_head, r_count;
  real sum_out;
  longint unsigned n_out;

  task open_record(input real t, input real qq);
    integer slot;
    if (r_count == NREC) $fatal(1, "tb_digqpre: more than %0d events open in one record window", NREC);
    slot = (r_head + r_count) % NREC;
    r_count = r_count + 1;
    r_t[slot] = t;  r_q[slot] = qq;
    r_base[slot] = out;  r_min[slot] = out;  r_tmin[slot] = t;
    r_samp[slot] = out;  r_sampled[slot] = (recsamp > 0.0) ? 0 : 1;
  endtask

  // write and close the oldest open record
  task close_record(input integer done);
    $fwrite(fd_r, "%.12e %.9e %.12e %.12e %.12e %.12e %0d\n", r_t[r_head], r_q[r_head], r_base[r_head],
            r_min[r_head], r_tmin[r_head], r_samp[r_head], done && r_sampled[r_head]);
    r_head = (r_head + 1) % NREC;
    r_count = r_count - 1;
  endtask

  // ---- the events file: the next event, checked (1), or its end (0) ----
  task automatic next_event(input integer fd, input string path, inout integer lineno,
                            inout real tprev, output real te, output real qe, output integer ok);
    string line, tok;
    integer n;
    ok = 0;
    while (!ok && $fgets(line, fd) > 0) begin
      lineno = lineno + 1;
      tok = "";
      n = $sscanf(line, "%f %f %s", te, qe, tok);
      if (n <= 0) begin
        n = $sscanf(line, "%s", tok);
        if (n <= 0 || tok[0] == 8'h23) continue;                  // blank or comment
        $fatal(1, "tb_digqpre: %s line %0d: not 't_s q_C': %s", path, lineno, line);
      end
      if (n < 2 || (n > 2 && tok[0] != 8'h23))
        $fatal(1, "tb_digqpre: %s line %0d: not 't_s q_C': %s", path, lineno, line);
      if (te != te || qe != qe || qe > 1e300 || qe < -1e300 || te > 1e300)
        $fatal(1, "tb_digqpre: %s line %0d: not a finite number", path, lineno);
      if (te < DT)
        $fatal(1, "tb_digqpre: %s line %0d: event at %g s, before the first step ends (%g s): the model starts at the DC point of the first step",
               path, lineno, te, DT);
      if (te < tprev)
        $fatal(1, "tb_digqpre: %s line %0d: event at %g s is before the one above (%g s)", path, lineno, te, tprev);
      tprev = te;
      ok = 1;
    end
  endtask

  // ---- every step: waveform, records, mean ----
  longint unsigned k_step;
  integer i, j;
  always @(dut.stepped) begin
    k_step = k_step + 1;
    if (fd_w != 0 && (k_step % decim) == 0)
      $fwrite(fd_w, "%.12e %.12e %.12e\n", now_s(), out, dut.v_of(dut.i_f));
    if (fd_r != 0) begin
      sum_out = sum_out + out;  n_out = n_out + 1;
      for (i = 0; i < r_count; i = i + 1) begin
        j = (r_head + i) % NREC;
        if (out < r_min[j]) begin r_min[j] = out;  r_tmin[j] = now_s(); end
        if (!r_sampled[j] && now_s() >= r_t[j] + recsamp) begin r_samp[j] = out;  r_sampled[j] = 1; end
      end
      while (r_count > 0 && now_s() >= r_t[r_head] + recwin) close_record(1);
    end
  end

  // ---- leakage ----
  initial begin
    i_sig = 0.0;  n_active = 0;  i_leak = 0.0;
    if (!$value$plusargs("ileak=%f", ileak)) ileak = 0.0;
    if (!$value$plusargs("tleak=%f", tleak)) tleak = 0.0;
    if (tleak < 0.0) $fatal(1, "tb_digqpre: +tleak=%g: must be >= 0", tleak);
    if (tleak > 0.0) #(tleak * 1.0e9);
    i_leak = ileak;
  end

  // ---- events, end of run ----
  // Each event is a rectangle of q / 1 ns from t to t + 1 ns: one process
  // reads the events file and adds each event's current at its start, a
  // second one reads the same file and takes it off 1 ns later (events that
  // overlap add up; i_sig is set to exactly 0 when none is on).
  integer fd_e, fd_e2;
  initial begin
    k_step = 0;  fd_w = 0;  fd_r = 0;  sum_out = 0.0;  n_out = 0;
    r_head = 0;  r_count = 0;
    if (!$value$plusargs("tstop=%f", tstop)) $fatal(1, "tb_digqpre: give +tstop=SECONDS");
    if (!(tstop > 0.0)) $fatal(1, "tb_digqpre: +tstop=%g: must be > 0", tstop);
    if (!$value$plusargs("decim=%d", decim)) decim = 1;
    if (decim < 1) $fatal(1, "tb_digqpre: +decim=%0d: must be >= 1", decim);
    if (!$value$plusargs("recwin=%f", recwin)) recwin = 300e-9;
    if (!$value$plusargs("recsamp=%f", recsamp)) recsamp = 0.0;
    if (recsamp < 0.0 || recsamp > recwin) $fatal(1, "tb_digqpre: +recsamp=%g: must be within 0..+recwin", recsamp);
    if ($value$plusargs("wave=%s", wave_path)) begin
      fd_w = $fopen(wave_path, "w");
      if (fd_w == 0) $fatal(1, "tb_digqpre: can't write %s", wave_path);
      $fwrite(fd_w, "# t_s out_V pre_V (pre above its rest level); digqpre model, DT %g s\n", DT);
    end
    if ($value$plusargs("rec=%s", rec_path)) begin
      fd_r = $fopen(rec_path, "w");
      if (fd_r == 0) $fatal(1, "tb_digqpre: can't write %s", rec_path);
      $fwrite(fd_r, "# t_s q_C base_V min_V tmin_s samp_V done; window %g s, sample at %g s; digqpre model, DT %g s\n", recwin, recsamp, DT);
    end
    fd_e = 0;  fd_e2 = 0;
    if ($value$plusargs("events=%s", events_path)) begin
      fd_e = $fopen(events_path, "r");
      fd_e2 = $fopen(events_path, "r");
      if (fd_e == 0 || fd_e2 == 0) $fatal(1, "tb_digqpre: events file %s can't be opened", events_path);
    end
    fork
      begin : on                                   // each event's current on at t
        integer lineno, ok;
        real te, qe, tprev;
        lineno = 0;  tprev = -1.0;  ok = (fd_e != 0);
        while (ok) begin
          next_event(fd_e, events_path, lineno, tprev, te, qe, ok);
          if (ok && te < tstop) begin
            #(te * 1.0e9 - $realtime);
            if (fd_r != 0) open_record(now_s(), qe);
            n_active = n_active + 1;
            i_sig = i_sig + qe / TEDGE;
          end
        end
      end
      begin : off                                  // and off at t + 1 ns
        integer lineno, ok;
        real te, qe, tprev;
        lineno = 0;  tprev = -1.0;  ok = (fd_e2 != 0);
        while (ok) begin
          next_event(fd_e2, events_path, lineno, tprev, te, qe, ok);
          if (ok && te + TEDGE < tstop) begin
            #((te + TEDGE) * 1.0e9 - $realtime);
            n_active = n_active - 1;
            i_sig = (n_active == 0) ? 0.0 : i_sig - qe / TEDGE;
          end
        end
      end
      begin : stop
        #(tstop * 1.0e9);
        if (fd_r != 0) begin
          while (r_count > 0) close_record(0);
          if (n_out == 0) $fatal(1, "tb_digqpre: no step before the end of the run");
          $fwrite(fd_r, "# mean_out_V %.12e %0d\n", sum_out / n_out, n_out);
          $fclose(fd_r);
        end
        if (fd_w != 0) $fclose(fd_w);
        $display("tb_digqpre: done at %g s, %0d steps", now_s(), k_step);
        $finish;
      end
    join
  end

endmodule
