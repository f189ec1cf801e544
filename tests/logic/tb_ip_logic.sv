// tb_ip_logic: ip_logic in an ideal analog loop, self-checking (Icarus, iverilog -g2012).
`timescale 1ns / 1ps
module tb_ip_logic;
  localparam real TCLK   = 62.5;                // 16 MHz: 1 MS/s
  localparam real PI     = 3.141592653589793;
  localparam real FS     = 1.0e6;
  localparam real AMP    = 0.891 * 511.5;       // -1 dBFS
  localparam int  MAXN   = 4096;
  localparam int  NLOCK  = 32;                  // conversions from reset to the lock, at most
  localparam int  NSTAY  = 40;                  // and locked to this conversion
  localparam real TOL    = 0.001;               // ns, edge time tolerance
  localparam int  NRAMP  = 1200;                // dither case: conversions, tracking from 100
  localparam real SLOPE  = 0.05;                // LSB a conversion

  logic       clk = 1'b0, rst_n = 1'b1, en = 1'b1;
  logic [8:0] q = '0;
  wire        p1, p1e, p2, stb, dvalid, locked, ovr;
  wire  [9:0] dp, dn, dout;

  ip_logic dut (.clk, .rst_n, .en, .q, .p1, .p1e, .p2, .stb, .dp, .dn, .dout, .dvalid, .locked,
                .ovr);

  int HOLDOFF = dut.HOLDOFF;                    // set in rtl/ip_logic.sv only

  always #(TCLK / 2.0) clk = ~clk;

  // ---------------------------------------------------------------- stimulus
  int  kind;                                    // 0 DC, 1 sine, 2 dump stimulus, 3 ramp
  real s_dc, s_amp, s_f, s_ph;
  int  s_n0;

  function automatic real xfun(input int n);
    case (kind)
      0: return s_dc;
      1: return 511.5 + s_amp * $sin(2.0 * PI * s_f * (n - s_n0) / FS + s_ph);
      2: return 511.5 + s_amp * $sin(2.0 * PI * s_f * (n - s_n0) / FS + s_ph)
                + ((n >= 600 && n < 900) ? 200.0 : 0.0) + ((n >= 1500 && n < 1600) ? 700.0 : 0.0);
      default: return s_dc + SLOPE * n;
    endcase
  endfunction

  // ---------------------------------------------------------------- ideal analog and recording
  // x sampled at P1E's fall; ideal flash on x - D at STB, latched until the next STB (0 in reset)
  int  n = -1;                                  // conversion in progress, -1 in and just after reset
  real xs[MAXN];
  int  dd[MAXN], rdout[MAXN];
  bit  rvalid[MAXN], rlock[MAXN], rovr[MAXN], ren[MAXN];
  real t0 = 0.0, t_p2 = -1.0;
  int  errors = 0, passes = 0, fails = 0;
  int  m_en_rise = -1000;                       // conversion in which EN last rose
  int  rel_edges = 0;                           // rising CLK edges since RST_N rose
  bit  seen_reset = 1'b0;
  bit  [36:0] unknown_bits = '0;                // outputs seen x/z after the first reset

  task automatic err(input string what);
    errors++;
    if (errors <= 30) $display("ERROR %.2f ns conv %0d: %s", $realtime, n, what);
  endtask

  always @(negedge rst_n) begin
    n = -1;
    q = '0;
    m_en_rise = -1000;
    seen_reset = 1'b1;
  end

  // conversion 0 starts on the third rising edge after RST_N rises (P1 already high from reset),
  // conversion n > 0 with P1's rise; results of conversion n - 1 read 1 ns later
  always @(posedge clk) begin
    bit p1_before, first;
    real xc;
    p1_before = p1;
    rel_edges = rst_n ? rel_edges + 1 : 0;
    #0.01;
    first = rst_n && rel_edges == 3;
    if (first && !(p1 && p1e)) err("P1/P1E not high at the start of conversion 0");
    if (rst_n && (first || (!p1_before && p1))) begin
      n = n + 1;
      t0 = $realtime - 0.01;
      #0.99;
      if (n > 0 && n <= MAXN) begin
        rdout[n-1]  = dout;
        rvalid[n-1] = dvalid;
        rlock[n-1]  = locked;
        rovr[n-1]   = ovr;
        // against x clipped to full scale: up to 48 LSB beyond, the loop stays in range
        xc = xs[n-1] < 0.0 ? 0.0 : xs[n-1] > 1023.0 ? 1023.0 : xs[n-1];
        if (locked && (dout - xc > 12.0 || xc - dout > 12.0))
          err($sformatf("LOCKED with |y - x| = %.2f", dout - xc));
      end
      if (n <= HOLDOFF && (dvalid || locked || ovr)) err("DVALID/LOCKED/OVR high in the hold-off after reset");
      if (n >= m_en_rise && n - m_en_rise <= HOLDOFF + 1 && (dvalid || locked || ovr))
        err("DVALID/LOCKED/OVR high in the hold-off after EN rose");
      if (ovr && (!dvalid || locked || (dout != 10'd0 && dout != 10'd1023)))
        err("OVR without DVALID, with LOCKED, or DOUT not at a rail");
    end
  end

  always @(negedge p1e) if (n >= 0 && n < MAXN) xs[n] = xfun(n);

  always @(posedge stb) begin
    real r;
    if (n >= 0 && n < MAXN) begin
      dd[n]  = dp;
      ren[n] = en;
      if (dp !== ~dn) err("DP != ~DN at STB");
      r = xs[n] - real'(dp);
      for (int j = -4; j <= 4; j++) q[j+4] = (r > 12.0 * j);
    end
  end

  // ---------------------------------------------------------------- continuous checks
  // reset state, x/z, phase overlaps, DP/DN = P2 & D / P2 & ~D, edge times in ticks, EN and hold-off
  wire [36:0] outs = {p1, p1e, p2, stb, dp, dn, dout, dvalid, locked, ovr};
  always @(posedge clk or negedge clk) begin
    #0.01;
    if (seen_reset && (^outs) === 1'bx)         // x/z anywhere makes the XOR x
      for (int i = 0; i < 37; i++) if ((outs[i] ^ outs[i]) !== 1'b0) unknown_bits[i] = 1'b1;
    if (!rst_n) begin
      if ({p1, p1e} !== 2'b11 || {p2, stb, dp, dn, dout, dvalid, locked, ovr} !== '0)
        err($sformatf("reset state: P1 %b P1E %b, others %b (P1, P1E 1, others 0)", p1, p1e,
                      {p2, stb, dp, dn, dout, dvalid, locked, ovr}));
    end else if (seen_reset) begin
      if ((^outs) === 1'bx)
        err($sformatf("output x/z: %b", outs));
      if (p1 && p2) err("P1 and P2 together");
      if (p1e && !p1) err("P1E outside P1");
      if (stb && !p2) err("STB outside P2");
      if (p2 ? (dp !== ~dn) : (dp !== '0 || dn !== '0)) err("DP/DN not P2 & D / P2 & ~D");
    end
  end

  always @(p2) t_p2 = $realtime;
  always @(dp or dn) begin
    #0.01;
    if (rst_n && ($realtime - 0.01 - t_p2 > TOL || $realtime - 0.01 - t_p2 < -TOL))
      err("DP/DN changed away from a P2 edge");
  end

  task automatic edge_at(input string name, input real ticks);
    real rel;
    rel = ($realtime - t0) / TCLK;
    if (n >= 0 && (rel - ticks > TOL / TCLK || ticks - rel > TOL / TCLK))
      err($sformatf("%s at tick %.3f, expected %.1f", name, rel, ticks));
  endtask
  always @(negedge p1)  edge_at("P1 fall", 7.0);
  always @(posedge p1e) edge_at("P1E rise", 0.5);
  always @(negedge p1e) edge_at("P1E fall", 6.5);
  always @(posedge p2)  edge_at("P2 rise", 7.5);
  always @(negedge p2)  edge_at("P2 fall", 15.5);
  always @(posedge stb) edge_at("STB rise", 14.5);
  always @(negedge stb) edge_at("STB fall", 15.0);
  // from reset to conversion 0's falls P1 and P1E stay high (no early opening of the summing node)
  always @(negedge p1 or negedge p1e) if (seen_reset && n < 0) err("P1/P1E fell before conversion 0");

  int en_low_edges = 0;                         // CLK edges since EN fell: 2 synchroniser flops + 1
  always @(posedge clk) begin
    en_low_edges = en ? 0 : en_low_edges + 1;
    #1;
    if (rst_n && en_low_edges >= 3 && (dvalid || locked || ovr)) err("DVALID/LOCKED/OVR high 3 CLK after EN fell");
  end
  always @(posedge en) m_en_rise = n;

  // ---------------------------------------------------------------- running cases
  task automatic reset_and_run(input int nconv);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;                            // released away from an edge
    wait (n == nconv);
    @(posedge clk) #2;
  endtask

  // lock conversion: first n from which every result up to NSTAY is in range and within 12 LSB;
  // counted as n + 1 conversions from reset, as the transistor lock bench counts
  function automatic int lock_conv();
    int nl = -1;
    for (int k = NSTAY; k >= 0; k--) begin
      if (rvalid[k] && rdout[k] - xs[k] <= 12.0 && xs[k] - rdout[k] <= 12.0) nl = k;
      else break;
    end
    return nl;
  endfunction

  function automatic int first_locked();
    for (int k = 0; k <= NSTAY; k++) if (rlock[k]) return k;
    return -1;
  endfunction

  // acquisition steps: overrange conversions from the first acquisition step to the lock
  function automatic int acq_steps(input int nl);
    int s = 0;
    for (int k = HOLDOFF; k < nl; k++) if (!rvalid[k]) s++;
    return s;
  endfunction

  task automatic lock_case(input string name, input int knd, input real dc, input real ph,
                           input int n0, input bit must_step);
    int nl, fl, e0, st;
    real emax;
    kind = knd; s_dc = dc; s_amp = AMP; s_f = 20.0e3; s_ph = ph; s_n0 = n0;
    e0 = errors;
    reset_and_run(NSTAY + 2);
    nl = lock_conv();
    fl = first_locked();
    st = nl >= 0 ? acq_steps(nl) : -1;
    emax = 0.0;
    if (nl >= 0)
      for (int k = nl; k <= NSTAY; k++)
        if ((rdout[k] - xs[k] > emax)) emax = rdout[k] - xs[k];
        else if (xs[k] - rdout[k] > emax) emax = xs[k] - rdout[k];
    if (nl >= 0 && nl + 1 <= NLOCK && (st >= 1 || !must_step) && errors == e0) begin
      passes++;
      $display("PASS %-22s lock in %2d conversions (LOCKED first after %0d), acquisition steps %0d, max |y-x| %.2f LSB to %0d",
               name, nl + 1, fl, st, emax, NSTAY);
    end else begin
      string why;
      why = (must_step && st < 1) ? " (1 or more needed)" : "";   // a string: literals would pad
      fails++;
      $display("FAIL %-22s lock in %0d conversions (LOCKED first after %0d), acquisition steps %0d%s, %0d check errors",
               name, nl + 1, fl, st, why, errors - e0);
    end
  endtask

  string dumpfile;
  initial begin
    int fd, nmiss, worst, nl, e0, nunk;
    string misses;
    kind = 0; s_dc = 512.0; s_amp = AMP; s_f = 20.0e3; s_ph = 0.0; s_n0 = 0;
    $display("INFO HOLDOFF = %0d (rtl/ip_logic.sv)", HOLDOFF);
    #1 rst_n = 1'b0;                            // an edge: the asynchronous reset acts at once

    // reset state, then known outputs
    e0 = errors;
    reset_and_run(NSTAY + 2);
    nunk = $countones(unknown_bits);
    $display("reset_unknowns = %0d", nunk);
    if (errors == e0 && nunk == 0) begin
      passes++;
      $display("PASS %-22s P1, P1E high and the rest low in reset; outputs known through %0d conversions", "reset", NSTAY);
    end else begin
      fails++;
      $display("FAIL %-22s %0d check errors, %0d outputs x/z", "reset", errors - e0, nunk);
    end

    // lock cases, the last flag set where an acquisition step is required
    lock_case("dc_code_1",           0, 1.0,    0.0,      0,       1);
    lock_case("dc_code_1022",        0, 1022.0, 0.0,      0,       1);
    lock_case("sine_peak_at_reset",  1, 0.0,    PI / 2.0, 0,       1);
    lock_case("sine_zero_at_reset",  1, 0.0,    0.0,      0,       1);
    lock_case("sine_peak_at_acq",    1, 0.0,    PI / 2.0, HOLDOFF, 1);
    lock_case("sine_zero_up_at_acq", 1, 0.0,    0.0,      HOLDOFF, 1);
    lock_case("sine_zero_dn_at_acq", 1, 0.0,    PI,       HOLDOFF, 0);
    lock_case("dc_code_0",           0, 0.0,    0.0,      0,       1);
    lock_case("dc_code_1023",        0, 1023.0, 0.0,      0,       1);
    lock_case("dc_code_511.5",       0, 511.5,  0.0,      0,       0);

    // EN low for 5 conversions from tick 3 of conversion 60, relock after the hold-off
    begin
      int nl2;
      kind = 1; s_amp = AMP; s_f = 3.0e3; s_ph = 0.0; s_n0 = 0;
      e0 = errors;
      rst_n = 1'b0;
      repeat (3) @(posedge clk);
      #7 rst_n = 1'b1;
      wait (n == 60); repeat (3) @(posedge clk); #5 en = 1'b0;
      wait (n == 65); repeat (3) @(posedge clk); #5 en = 1'b1;
      wait (n == 120); @(posedge clk) #2;
      nl2 = -1;
      for (int k = 118; k >= 66; k--)
        if (rvalid[k] && rdout[k] - xs[k] <= 12.0 && xs[k] - rdout[k] <= 12.0) nl2 = k; else break;
      if (errors == e0 && nl2 > 0 && nl2 <= 65 + HOLDOFF + 12) begin
        passes++;
        $display("PASS %-22s relock conversion %0d after EN rose in conversion 65", "en_toggle", nl2);
      end else begin
        fails++;
        $display("FAIL %-22s relock conversion %0d, %0d check errors", "en_toggle", nl2, errors - e0);
      end
    end

    // phase sweep of the 20 kHz sine at the first acquisition step: every phase locks within NLOCK
    // conversions from reset; any late phase is listed and fails the case
    nmiss = 0; worst = 0; misses = ""; e0 = errors;
    for (int deg = 0; deg < 360; deg++) begin
      kind = 1; s_amp = AMP; s_f = 20.0e3; s_ph = PI * deg / 180.0; s_n0 = HOLDOFF;
      reset_and_run(NSTAY + 2);
      nl = lock_conv();
      nl = nl < 0 ? 1000 : nl + 1;              // conversions from reset
      if (nl > worst) worst = nl;
      if (nl > NLOCK) begin nmiss++; misses = {misses, $sformatf(" %0d:%0d", deg, nl)}; end
    end
    $display("INFO phase sweep: %0d of 360 phases need more than %0d conversions (deg:conversions)%s",
             nmiss, NLOCK, misses);
    if (worst <= NLOCK && nmiss == 0 && errors == e0) begin
      passes++;
      $display("PASS %-22s worst lock in %0d conversions of %0d, every phase", "phase_sweep", worst, NLOCK);
    end else begin
      fails++;
      $display("FAIL %-22s worst lock in %0d conversions of %0d, %0d phases late (listed above), %0d check errors",
               "phase_sweep", worst, NLOCK, nmiss, errors - e0);
    end

    // dither: DOUT mod 12 on a slow ramp; without dither a, a, a+6, a+6 (2 classes, 50 %)
    begin
      int cnt[12], ncls, cmax, ntrack;
      kind = 3; s_dc = 300.25; e0 = errors;
      reset_and_run(NRAMP + 1);
      ntrack = 0;
      foreach (cnt[i]) cnt[i] = 0;
      for (int k = 100; k < NRAMP; k++) if (rvalid[k]) begin cnt[rdout[k] % 12]++; ntrack++; end
      ncls = 0; cmax = 0;
      foreach (cnt[i]) begin if (cnt[i] > 0) ncls++; if (cnt[i] > cmax) cmax = cnt[i]; end
      $display("dither_classes = %0d", ncls);
      $display("dither_max_share = %.3f", ntrack > 0 ? real'(cmax) / ntrack : 1.0);
      if (errors == e0 && ntrack == NRAMP - 100 && ncls == 12 && 4 * cmax <= ntrack) begin
        passes++;
        $display("PASS %-22s DOUT mod 12 in %0d of 12 classes over %0d conversions, largest %.1f %%",
                 "dither", ncls, ntrack, 100.0 * cmax / ntrack);
      end else begin
        fails++;
        $display("FAIL %-22s DOUT mod 12 in %0d of 12 classes over %0d conversions (%0d in range), largest %.1f %%: fixed grid, %0d check errors",
                 "dither", ncls, NRAMP - 100, ntrack, ntrack > 0 ? 100.0 * cmax / ntrack : 100.0, errors - e0);
      end
    end

    // dump for tests/test_logic_ref.py: hold-off, reset outputs, then n x EN D DOUT DVALID LOCKED OVR
    if ($value$plusargs("dump=%s", dumpfile)) begin
      logic [36:0] rst_outs;
      kind = 2; s_amp = 0.45 * 511.5; s_f = 20.0e3; s_ph = 0.0; s_n0 = 0;
      e0 = errors;
      fork
        begin
          rst_n = 1'b0;
          repeat (2) @(posedge clk);
          #1 rst_outs = outs;                   // in reset
          @(posedge clk);
          #7 rst_n = 1'b1;
          wait (n == 2002);
          @(posedge clk) #2;
        end
        begin
          wait (n == 1200); repeat (3) @(posedge clk); #5 en = 1'b0;
          wait (n == 1205); repeat (3) @(posedge clk); #5 en = 1'b1;
        end
      join
      fd = $fopen(dumpfile, "w");
      if (fd == 0) $fatal(1, "tb_ip_logic: cannot write %s", dumpfile);
      $fdisplay(fd, "# holdoff %0d", HOLDOFF);
      $fdisplay(fd, "# reset p1 %0d p1e %0d p2 %0d stb %0d dp %0d dn %0d dout %0d dvalid %0d locked %0d ovr %0d",
                rst_outs[36], rst_outs[35], rst_outs[34], rst_outs[33], rst_outs[32:23],
                rst_outs[22:13], rst_outs[12:3], rst_outs[2], rst_outs[1], rst_outs[0]);
      for (int k = 0; k < 2000; k++)
        $fdisplay(fd, "%0d %h %0d %0d %0d %0d %0d %0d", k, $realtobits(xs[k]), ren[k], dd[k], rdout[k],
                  rvalid[k], rlock[k], rovr[k]);
      $fclose(fd);
      if (errors == e0) begin passes++; $display("PASS %-22s 2000 conversions to %s", "dump", dumpfile); end
      else begin fails++; $display("FAIL %-22s %0d check errors", "dump", errors - e0); end
    end

    $display("%0d passed, %0d failed, %0d check errors", passes, fails, errors);
    if (fails != 0 || errors != 0) $fatal(1, "tb_ip_logic: %0d failed, %0d check errors", fails, errors);
    $finish;
  end
endmodule
