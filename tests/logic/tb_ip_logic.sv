// tb_ip_logic: ip_logic in an ideal analog loop (Icarus, iverilog -g2012).
//
// Ideal analog: the input of conversion n is a real x[n] in LSB, taken when P1E opens (bottom-plate
// sampling); at STB's rise the residue r = x[n] - D (D = DP during P2) goes through an ideal flash,
// q[j+4] = (r > 12 j), held in the latches until the next strobe (zero in reset).
// Conversion n starts with the n-th rise of P1 after reset (n = 0 first); the result of conversion n
// (DOUT, DVALID, LOCKED) is read 1 ns after the rise of P1 that starts conversion n + 1.
//
// Checks, on every case:
//   - every output 0 in reset, and never x/z from reset on;
//   - phase timing against P1's rise (ticks): P1 [0, 7), P1E [0.5, 6.5), P2 [7.5, 15.5),
//     STB [14.5, 15.0); P1 and P2 never together; DP = ~DN during P2, both 0 outside; DP/DN change
//     only at P2's edges;
//   - hold-off: DVALID and LOCKED low through conversion HOLDOFF after reset, low within 3 CLK of EN
//     falling and while EN is low, and through conversion m + HOLDOFF + 1 when EN rises in m;
//   - LOCKED never high with |DOUT - x| > 12 (f).
// Lock cases (b, d): the lock conversion nL is the first conversion from which every result up to
// conversion 40 is in range (DVALID) and within 12 LSB of x; pass when nL <= 32.
// Phase sweep: a -1 dBFS 20 kHz sine with its phase at the first acquisition step (conversion 20)
// stepped by 1 degree; the phases locking after conversion 32 are listed (a design finding), a phase
// not locked by conversion 40 fails.
// Bit-exact dump: +dump=FILE writes one line a conversion of a long stimulus (sine, input step,
// EN low for a while) for tests/test_logic_ref.py: n, x (IEEE bits), EN seen at the boundary, D,
// DOUT, DVALID, LOCKED.
`timescale 1ns / 1ps
module tb_ip_logic;
  localparam real TCLK    = 62.5;               // 16 MHz: 1 MS/s
  localparam real PI      = 3.141592653589793;
  localparam real FS      = 1.0e6;
  localparam real AMP     = 0.891 * 511.5;      // -1 dBFS
  localparam int  HOLDOFF = 20;
  localparam int  MAXN    = 4096;
  localparam int  NLOCK   = 32;                 // lock by this conversion
  localparam int  NSTAY   = 40;                 // and stay locked to this one
  localparam real TOL     = 0.001;              // ns, edge time tolerance

  logic       clk = 1'b0, rst_n = 1'b1, en = 1'b1;
  logic [8:0] q = '0;
  wire        p1, p1e, p2, stb, dvalid, locked;
  wire  [9:0] dp, dn, dout;

  ip_logic #(.HOLDOFF(HOLDOFF)) dut (
      .clk, .rst_n, .en, .q, .p1, .p1e, .p2, .stb, .dp, .dn, .dout, .dvalid, .locked);

  always #(TCLK / 2.0) clk = ~clk;

  // ---------------------------------------------------------------- stimulus
  int  kind;                                    // 0 DC, 1 sine, 2 dump stimulus
  real s_dc, s_amp, s_f, s_ph;
  int  s_n0;

  function automatic real xfun(input int n);
    case (kind)
      0: return s_dc;
      1: return 511.5 + s_amp * $sin(2.0 * PI * s_f * (n - s_n0) / FS + s_ph);
      default: return 511.5 + s_amp * $sin(2.0 * PI * s_f * (n - s_n0) / FS + s_ph)
                      + ((n >= 600 && n < 900) ? 200.0 : 0.0);
    endcase
  endfunction

  // ---------------------------------------------------------------- ideal analog and recording
  int  n = -1;                                  // conversion in progress
  real xs[MAXN];
  int  dd[MAXN], rdout[MAXN];
  bit  rvalid[MAXN], rlock[MAXN], ren[MAXN];
  real t0 = 0.0, t_p2 = -1.0;
  int  errors = 0, passes = 0, fails = 0;
  int  m_en_rise = -1000;                       // conversion in which EN last rose

  task automatic err(input string what);
    errors++;
    if (errors <= 30) $display("ERROR %.2f ns conv %0d: %s", $realtime, n, what);
  endtask

  always @(negedge rst_n) begin
    n = -1;
    q = '0;
    m_en_rise = -1000;
  end

  always @(posedge p1) begin
    n = n + 1;
    t0 = $realtime;
    #1;
    if (n > 0 && n <= MAXN) begin
      rdout[n-1]  = dout;
      rvalid[n-1] = dvalid;
      rlock[n-1]  = locked;
      if (locked && (dout - xs[n-1] > 12.0 || xs[n-1] - dout > 12.0))
        err($sformatf("LOCKED with |y - x| = %.2f", dout - xs[n-1]));
    end
    if (n <= HOLDOFF && (dvalid || locked)) err("DVALID/LOCKED high in the hold-off after reset");
    if (n >= m_en_rise && n - m_en_rise <= HOLDOFF + 1 && (dvalid || locked))
      err("DVALID/LOCKED high in the hold-off after EN rose");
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
  always @(posedge clk or negedge clk) begin
    #0.01;
    if (!rst_n) begin
      if ({p1, p1e, p2, stb, dp, dn, dout, dvalid, locked} !== '0) err("output not 0 in reset");
    end else begin
      if ((^{p1, p1e, p2, stb, dp, dn, dout, dvalid, locked}) === 1'bx)   // x/z anywhere makes the XOR x
        err($sformatf("output x/z: %b %b %b %b %b %b %b %b %b", p1, p1e, p2, stb, dp, dn, dout, dvalid, locked));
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

  int en_low_edges = 0;                         // CLK edges since EN fell: 2 synchroniser flops + 1
  always @(posedge clk) begin
    en_low_edges = en ? 0 : en_low_edges + 1;
    #1;
    if (rst_n && en_low_edges >= 3 && (dvalid || locked)) err("DVALID/LOCKED high 3 CLK after EN fell");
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

  // lock conversion: first n from which every result up to NSTAY is in range and within 12 LSB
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

  task automatic lock_case(input string name, input int knd, input real dc, input real ph,
                           input int n0);
    int nl, fl, e0;
    real emax;
    kind = knd; s_dc = dc; s_amp = AMP; s_f = 20.0e3; s_ph = ph; s_n0 = n0;
    e0 = errors;
    reset_and_run(NSTAY + 2);
    nl = lock_conv();
    fl = first_locked();
    emax = 0.0;
    if (nl >= 0)
      for (int k = nl; k <= NSTAY; k++)
        if ((rdout[k] - xs[k] > emax)) emax = rdout[k] - xs[k];
        else if (xs[k] - rdout[k] > emax) emax = xs[k] - rdout[k];
    if (nl >= 0 && nl <= NLOCK && errors == e0) begin
      passes++;
      $display("PASS %-26s lock conversion %0d (LOCKED first after %0d), max |y-x| %.2f LSB to %0d",
               name, nl, fl, emax, NSTAY);
    end else begin
      fails++;
      $display("FAIL %-26s lock conversion %0d (LOCKED first after %0d), %0d check errors",
               name, nl, fl, errors - e0);
    end
  endtask

  string dumpfile;
  initial begin
    int fd, nmiss, worst, nl, e0;
    string misses;
    kind = 0; s_dc = 512.0; s_amp = AMP; s_f = 20.0e3; s_ph = 0.0; s_n0 = 0;
    #1 rst_n = 1'b0;                            // an edge: the asynchronous reset acts at once

    // (a) reset: outputs 0 in reset, known from then on (continuous checks), 40 conversions
    e0 = errors;
    reset_and_run(NSTAY + 2);
    if (errors == e0) begin passes++; $display("PASS %-26s outputs known through %0d conversions", "reset", NSTAY); end
    else begin fails++; $display("FAIL %-26s %0d check errors", "reset", errors - e0); end

    // (b) lock stimuli, (d) zero-crossing starts
    lock_case("dc_code_1",            0, 1.0,    0.0,      0);
    lock_case("dc_code_1022",         0, 1022.0, 0.0,      0);
    lock_case("sine_peak_at_reset",   1, 0.0,    PI / 2.0, 0);
    lock_case("sine_zero_at_reset",   1, 0.0,    0.0,      0);
    lock_case("sine_peak_at_acq",     1, 0.0,    PI / 2.0, HOLDOFF);
    lock_case("sine_zero_up_at_acq",  1, 0.0,    0.0,      HOLDOFF);
    lock_case("sine_zero_dn_at_acq",  1, 0.0,    PI,       HOLDOFF);
    lock_case("dc_code_0",            0, 0.0,    0.0,      0);
    lock_case("dc_code_1023",         0, 1023.0, 0.0,      0);
    lock_case("dc_code_511.5",        0, 511.5,  0.0,      0);

    // (e) EN low for 5 conversions from tick 3 of conversion 60, relock after the hold-off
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
        $display("PASS %-26s relock conversion %0d after EN rose in conversion 65", "en_toggle", nl2);
      end else begin
        fails++;
        $display("FAIL %-26s relock conversion %0d, %0d check errors", "en_toggle", nl2, errors - e0);
      end
    end

    // phase sweep of the 20 kHz sine, phase at the first acquisition step
    nmiss = 0; worst = 0; misses = ""; e0 = errors;
    for (int deg = 0; deg < 360; deg++) begin
      kind = 1; s_amp = AMP; s_f = 20.0e3; s_ph = PI * deg / 180.0; s_n0 = HOLDOFF;
      reset_and_run(NSTAY + 2);
      nl = lock_conv();
      if (nl < 0) nl = 1000;
      if (nl > worst) worst = nl;
      if (nl > NLOCK) begin nmiss++; misses = {misses, $sformatf(" %0d:%0d", deg, nl)}; end
    end
    $display("INFO phase sweep: %0d of 360 phases lock after conversion %0d (deg:conversion)%s",
             nmiss, NLOCK, misses);
    if (worst <= NSTAY && errors == e0) begin
      passes++;
      $display("PASS %-26s worst lock conversion %0d (listed misses above: design finding)", "phase_sweep", worst);
    end else begin
      fails++;
      $display("FAIL %-26s worst lock conversion %0d, %0d check errors", "phase_sweep", worst, errors - e0);
    end

    // bit-exact dump for the Python reference
    if ($value$plusargs("dump=%s", dumpfile)) begin
      kind = 2; s_amp = 0.45 * 511.5; s_f = 20.0e3; s_ph = 0.0; s_n0 = 0;
      e0 = errors;
      fork
        reset_and_run(2002);
        begin
          wait (n == 1200); repeat (3) @(posedge clk); #5 en = 1'b0;
          wait (n == 1205); repeat (3) @(posedge clk); #5 en = 1'b1;
        end
      join
      fd = $fopen(dumpfile, "w");
      for (int k = 0; k < 2000; k++)
        $fdisplay(fd, "%0d %h %0d %0d %0d %0d %0d", k, $realtobits(xs[k]), ren[k], dd[k], rdout[k],
                  rvalid[k], rlock[k]);
      $fclose(fd);
      if (errors == e0) begin passes++; $display("PASS %-26s 2000 conversions to %s", "dump", dumpfile); end
      else begin fails++; $display("FAIL %-26s %0d check errors", "dump", errors - e0); end
    end

    $display("%0d passed, %0d failed", passes, fails);
    if (fails != 0 || errors != 0) $fatal(1, "tb_ip_logic: %0d failed, %0d check errors", fails, errors);
    $finish;
  end
endmodule
