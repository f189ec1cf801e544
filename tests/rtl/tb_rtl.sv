// tb_rtl: ip_logic in an ideal analog loop for benches/rtl.py (Icarus)
`timescale 1ns / 1ps
module tb_rtl;
  localparam real TCLK = 62.5;                  // 16 MHz: 1 MS/s
  localparam int  MAXN = 4096;

  logic       clk, rst_n, en;
  logic [8:0] q;
  wire        p1, p1e, p2, stb, dvalid, locked, ovr;
  wire  [9:0] dp, dn, dout;

  ip_logic dut (.clk, .rst_n, .en, .q, .p1, .p1e, .p2, .stb, .dp, .dn, .dout, .dvalid, .locked,
                .ovr);

  wire [36:0] outs = {p1, p1e, p2, stb, dp, dn, dout, dvalid, locked, ovr};
  localparam logic [36:0] RESET_OUTS = {2'b11, 35'd0};

  bit run_clk = 1'b0;
  always begin
    wait (run_clk);
    #(TCLK / 2.0) clk = 1'b1;
    #(TCLK / 2.0) clk = 1'b0;
  end

  // ---------------------------------------------------------------- ideal flash
  // x of the conversion in progress against the D on DP at STB, held until the next STB
  int  cur = -1;                                // slot (conversion) in progress
  real x_now = 512.0;
  int  dd[MAXN];
  bit  flash_on = 1'b0;

  always @(posedge stb) if (flash_on) begin
    real r;
    r = x_now - real'(dp);
    for (int j = -4; j <= 4; j++) q[j+4] = (r > 12.0 * j);
    if (cur >= 0 && cur < MAXN) dd[cur] = dp;
  end

  // ---------------------------------------------------------------- one case from a stimulus file
  // Slot k is 16 CLK periods from the rising edge that starts conversion k. EN takes its value at
  // tick 3.25; a reset slot drops RST_N there and releases it at tick 13.5, so that conversion 0 of
  // the new run starts with slot k + 1.
  real xs[MAXN];
  bit  sen[MAXN], srst[MAXN];
  int  nconv;

  task automatic read_stim(input string path);
    int fd, k, e, r, got;
    logic [63:0] xb;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_rtl: cannot read %s", path);
    got = $fscanf(fd, "%d\n", nconv);
    if (got != 1 || nconv < 1 || nconv > MAXN) $fatal(1, "tb_rtl: %s: bad count", path);
    for (int i = 0; i < nconv; i++) begin
      got = $fscanf(fd, "%d %h %d %d\n", k, xb, e, r);
      if (got != 4 || k != i) $fatal(1, "tb_rtl: %s: bad line for conversion %0d", path, i);
      xs[i] = $bitstoreal(xb);
      sen[i] = e != 0;
      srst[i] = r != 0;
    end
    $fclose(fd);
  endtask

  task automatic run_case(input string stim, input string dump);
    int fd;
    read_stim(stim);
    foreach (dd[i]) dd[i] = -1;
    clk = 1'b0; en = 1'b1; q = '0; rst_n = 1'b1;
    #1 rst_n = 1'b0;
    run_clk = 1'b1;
    repeat (3) @(posedge clk);
    #(TCLK / 2.0) rst_n = 1'b1;                 // tick x.5, as in a reset slot
    repeat (3) @(posedge clk);                  // conversion 0 starts on the third rising edge
    flash_on = 1'b1;
    fd = $fopen(dump, "w");
    if (fd == 0) $fatal(1, "tb_rtl: cannot write %s", dump);
    for (int k = 0; k < nconv; k++) begin
      int k0 = k;
      cur = k;
      x_now = xs[k];
      fork
        begin
          repeat (3) @(posedge clk);
          #(TCLK / 4.0);
          en = sen[k0];
          if (srst[k0]) begin
            rst_n = 1'b0;
            q = '0;
            repeat (5) @(posedge clk);
            #(TCLK / 4.0) dd[k0] = dp;          // tick 8.25, in reset
            repeat (5) @(posedge clk);
            #(TCLK / 2.0) rst_n = 1'b1;         // tick 13.5
          end
        end
      join_none
      repeat (16) @(posedge clk);
      #1;
      $fdisplay(fd, "%0d %0d %0d %0d %0d %0d", k, dd[k], dout, dvalid, locked, ovr);
    end
    $fdisplay(fd, "end %0d", nconv);
    $fclose(fd);
  endtask

  // ---------------------------------------------------------------- reset test
  // RST_N low at time zero with CLK, EN and Q unknown; then mid-run while tracking, while OVR is high
  // (EN and Q unknown in reset), with EN low, and on a CLK edge. Every output bit is checked on every
  // CLK edge and just after each assertion, from the first assertion to the end.
  bit [36:0] unknown_bits = '0;
  int        reset_wrong = 0;                   // known but not the reset value, while RST_N is low
  bit        checking = 1'b0;

  task automatic check_outs();
    for (int i = 0; i < 37; i++) if ((outs[i] ^ outs[i]) !== 1'b0) unknown_bits[i] = 1'b1;
    if (rst_n === 1'b0 && (outs ^ RESET_OUTS) !== '0) reset_wrong++;
  endtask

  always @(posedge clk or negedge clk) if (checking) begin
    #0.01 check_outs();
  end

  task automatic assert_reset(input bit x_inputs);
    rst_n = 1'b0;
    if (x_inputs) begin en = 1'bx; q = 'x; end
    #0.01 check_outs();
  endtask

  // release at tick x.5 with EN high; q stays x until the first strobe when x_inputs
  task automatic release_and_run(input int nconv_run, input real x);
    en = 1'b1;
    repeat (3) @(posedge clk);
    #(TCLK / 2.0) rst_n = 1'b1;
    x_now = x;
    repeat (16 * nconv_run) @(posedge clk);
  endtask

  task automatic reset_test();
    cur = -1;
    // time zero: the assertion is a nonblocking update, after every process waits on its edges
    rst_n <= 1'b0;
    en = 1'bx; q = 'x; clk = 1'bx;
    #0.01 checking = 1'b1;
    check_outs();
    #10 clk = 1'b0;
    run_clk = 1'b1;
    repeat (8) @(posedge clk);
    flash_on = 1'b1;
    release_and_run(60, 700.0);                 // hold-off, acquisition, tracking
    #(TCLK / 3.0) assert_reset(1'b0);           // tracking, between edges
    repeat (5) @(posedge clk);
    release_and_run(60, 1300.0);                // beyond full scale: OVR and DVALID high
    if (ovr !== 1'b1 || dvalid !== 1'b1) $fatal(1, "tb_rtl: reset test: OVR and DVALID not high before the reset");
    #(TCLK / 3.0) assert_reset(1'b1);           // EN and Q unknown in reset
    repeat (5) @(posedge clk);
    release_and_run(40, -300.0);
    #(TCLK / 3.0) en = 1'b0;                    // EN low, then reset
    repeat (20) @(posedge clk);
    assert_reset(1'b1);
    repeat (5) @(posedge clk);
    release_and_run(40, 300.0);
    @(posedge clk) assert_reset(1'b0);          // on a rising CLK edge
    repeat (5) @(negedge clk);
    assert_reset(1'b0);                         // again, on a falling edge, already in reset
    repeat (5) @(posedge clk);
    release_and_run(40, 300.0);
    checking = 1'b0;
    $display("reset test: unknown output bits %0d of 37, wrong reset values %0d", $countones(unknown_bits),
             reset_wrong);
    for (int i = 36; i >= 0; i--) if (unknown_bits[i]) $display("reset test: output bit %0d unknown", i);
    $display("reset test: done");
  endtask

  initial begin
    string stim, dump;
    if ($test$plusargs("reset_test")) reset_test();
    else if ($value$plusargs("stim=%s", stim) && $value$plusargs("dump=%s", dump)) run_case(stim, dump);
    else $fatal(1, "tb_rtl: +reset_test or +stim=FILE +dump=FILE");
    $finish;
  end
endmodule
