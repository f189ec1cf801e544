// ip_logic runs the converter from CLK, 16 ticks a conversion: it drives the core's phases and the
// prediction D from flops, reads the flash at the end of each conversion, forms the result and
// predicts the next sample from the last two. After reset or EN rising it waits HOLDOFF conversions
// for the bias, then finds the input by acquisition (also after any overrange); the datasheet's Logic
// and Acquisition and lock sections give the rules, and model/logic_ref.py is its bit-exact reference.
module ip_logic #(
    // conversions held after reset release or EN rising, 0..31: at mid-scale the outputs settle
    // (CMFB within 10 mV, residue within 1/4 LSB) in 12 to 16 conversions (make startup-record);
    // with 16 the lock bench at ss_cold locked once on wrong data (stim 1, and stim 0 at VCM + 0.1 V).
    // Set here only: the wrapper, the benches and model/logic_ref.py take this default.
    parameter int HOLDOFF = 20
) (
    input  logic       clk,
    input  logic       rst_n,           // asynchronous, active low
    input  logic       en,              // asynchronous, synchronised here
    input  logic [8:0] q,               // flash latches: q[j+4] = 1 when residue > 12 j LSB, j = -4..4
    output logic       p1,
    output logic       p1e,
    output logic       p2,
    output logic       stb,
    output logic [9:0] dp,              // P2 and D: bit to VREFP on the P side
    output logic [9:0] dn,              // P2 and not D
    output logic [9:0] dout,
    output logic       dvalid,
    output logic       locked,
    output logic       ovr              // DOUT is a rail: the input is beyond full scale
);
  localparam logic [9:0]  MID     = 10'd512;
  localparam logic [8:0]  STEP0   = 9'd256;     // first acquisition step, from mid-scale
  localparam logic [8:0]  STEPMIN = 9'd96;      // floor: the in-range window's width, so a step never
                                                // jumps across a still input, and it outruns a
                                                // band-edge sine (at most 64 LSB a conversion)
  localparam logic [8:0]  SLOPE2  = 9'd96;      // move on a slope overrange: two conversions of the
                                                // 36 to 64 LSB a conversion that overran a zero slope
  localparam logic [15:0] SEED    = 16'hACE1;
  localparam logic [4:0]  HOLD0   = HOLDOFF[4:0];
  if (HOLDOFF < 0 || HOLDOFF > 31) begin : g_holdoff_range
    $error("ip_logic: HOLDOFF outside 0..31 (a 5-bit counter)");
  end

  function automatic logic [9:0] clamp10(input logic signed [12:0] v);
    if (v < 13'sd0)         return 10'd0;
    else if (v > 13'sd1023) return 10'd1023;
    else                    return v[9:0];
  endfunction

  // ---------------------------------------------------------------- reset and EN synchronisers
  // RST_N clears every flop at once and holds phase 1 (P1, P1E high, the rest low), so the core's
  // nodes keep a DC path; its release reaches the flops through two flops, on a rising CLK edge.
  logic [1:0] rst_sync;
  logic       rst_i_n;                  // asserted asynchronously, released on a rising CLK edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  assign rst_i_n = rst_sync[1];

  logic [1:0] en_sync;
  logic       en_s;
  always_ff @(posedge clk or negedge rst_n)     // on the raw reset: EN is through it by the first
    if (!rst_n) en_sync <= 2'b00;               // conversion boundary after the release
    else          en_sync <= {en_sync[0], en};
  assign en_s = en_sync[1];

  // ---------------------------------------------------------------- sequencer
  // t is the tick in progress: tick k runs from the k-th rising CLK edge of the conversion to the
  // next, k.5 is the falling edge inside it. t is 15 in reset, so the first rising edge after the
  // internal release (the third after RST_N rises) starts tick 0 of conversion 0.
  logic [3:0] t;
  logic       eoc;                      // this rising edge ends tick 15: read the flash
  assign eoc = (t == 4'd15);

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) t <= 4'd15;
    else          t <= t + 4'd1;

  logic stb_p;                          // rising-edge half of STB: high over ticks [14, 15)
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      p1    <= 1'b1;
      stb_p <= 1'b0;
    end else begin
      p1    <= (t == 4'd15) || (t <= 4'd5);        // sampling [0, 7): next tick in 0..6
      stb_p <= (t == 4'd13);                       // next tick is 14
    end

  // Falling-edge flops leave half-tick gaps between the phases: P1E opens the summing node half a
  // tick before P1 falls (bottom-plate sampling), and P2 starts half a tick after it. D changes only
  // at the end of tick 15, while P2 is low, so DP/DN switch only with P2's edges.
  logic       stb_n;                    // falling-edge half of STB: high over [14.5, 15.5)
  logic [9:0] p;                        // prediction of the conversion in progress (D)
  always_ff @(negedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      p1e   <= 1'b1;
      p2    <= 1'b0;
      stb_n <= 1'b0;
      dp    <= '0;
      dn    <= '0;
    end else begin
      p1e   <= (t <= 4'd5) || (eoc && p1);         // [0.5, 6.5); P1 is high in tick 15 only after
                                                   // reset: P1E then stays high into conversion 0
      p2    <= (t >= 4'd7) && (t <= 4'd14);        // [7.5, 15.5)
      stb_n <= (t == 4'd14);                       // [14.5, 15.5)
      dp    <= ((t >= 4'd7) && (t <= 4'd14)) ? p  : '0;
      dn    <= ((t >= 4'd7) && (t <= 4'd14)) ? ~p : '0;
    end

  // [14.5, 15.0): the two halves never switch at the same edge, so the AND cannot glitch; the
  // latches hold the decision after STB until the end of tick 15, where the flash is read
  assign stb = stb_n & stb_p;

  // ---------------------------------------------------------------- dither
  // One flash bin of dither (d in -6..5): without it the grid y = p - 42 + 12 c repeats along a slow
  // input and the quantization error becomes tonal. The LFSR steps on every rising CLK edge, 16
  // steps a conversion; its period 65535 is odd, so the sampled sequence keeps the full period.
  logic [15:0] lfsr;
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) lfsr <= SEED;
    else          lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

  /* verilator lint_off UNUSEDSIGNAL */
  logic [11:0]       u12;               // 12 * lfsr[15:8]; d uses its top 4 bits
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [4:0] d;                 // floor(12 lfsr[15:8] / 256) - 6: -6..5
  assign u12 = {1'b0, lfsr[15:8], 3'b000} + {2'b00, lfsr[15:8], 2'b00};
  assign d   = $signed({1'b0, u12[11:8]}) - 5'sd6;
  logic signed [12:0] d13;              // d sign-extended
  assign d13 = {{8{d[4]}}, d};

  // ---------------------------------------------------------------- flash decode, reconstruction
  // residue r = x - p in LSB; c counts the seven inner comparators (0..7), under is r <= -48 and
  // over r > 48; y is the mid-point of the decided 12-LSB bin
  logic [2:0]         c;
  logic               over, under;
  logic signed [12:0] y;                // p + 12 c - 42: -42 .. 1065
  logic [9:0]         yc;               // y clamped to 0..1023: the history holds clamped results
  assign c     = {2'b00, q[1]} + {2'b00, q[2]} + {2'b00, q[3]} + {2'b00, q[4]} + {2'b00, q[5]}
               + {2'b00, q[6]} + {2'b00, q[7]};
  assign over  = q[8];
  assign under = !q[0];
  assign y     = $signed({3'b000, p}) + $signed({8'd0, c, 2'b00}) + $signed({7'd0, c, 3'b000})
               - 13'sd42;
  assign yc    = clamp10(y);

  // ---------------------------------------------------------------- predictor and acquisition
  // Tracking: p = clamp(2 y[n-1] - y[n-2] + d); the same p drives the DAC and the reconstruction,
  // so the dither is subtracted exactly. Acquisition: each overrange moves p by step towards the
  // input (256, 128, then the floor of 96 on each further one), until a result lands in range.
  logic [9:0]         yh;               // previous result y[n-1] (clamped)
  logic               acq;              // no history: the next in-range result starts it
  logic               one;              // the history holds a single result, at zero slope
  logic               gap;              // the conversion just read followed a slope overrange
  logic [8:0]         step;             // move applied at the next overrange
  logic [4:0]         hold;             // full conversions still to discard
  logic               en_q;             // EN seen at the previous conversion boundary
  /* verilator lint_off UNUSEDSIGNAL */
  logic [10:0]        ysum;             // yh + yc; the mid-point drops its bit 0
  /* verilator lint_on UNUSEDSIGNAL */
  logic [9:0]         yp;               // the result before this one, as the predictor takes it
  logic signed [12:0] p_lin;            // 2 y[n] - y[n-1] + d, or y[n] + d on the first in-range result
  logic [8:0]         mv;               // move on this overrange
  logic signed [12:0] p_step;           // p +- mv
  logic               rail;             // the overrange is beyond full scale: p already at its end
  logic               slope;            // an overrange right after a single result: a steep input
  assign ysum   = {1'b0, yh} + {1'b0, yc};
  // after a slope overrange, the missed conversion's result is taken as the mid-point of its
  // neighbours, so prediction resumes with the slope measured over those two conversions
  assign yp     = gap ? ysum[10:1] : yh;
  assign p_lin  = acq ? ($signed({3'b000, yc}) + d13)
                      : ($signed({2'b00, yc, 1'b0}) - $signed({3'b000, yp}) + d13);
  assign rail   = over ? (p == 10'd1023) : (p == 10'd0);
  // a single in-range result predicts zero slope, so a steep input overruns it by its slope: move
  // two slopes' worth and keep the result, instead of stepping 256 away from a known input
  assign slope  = one && !rail;
  assign mv     = slope ? SLOPE2 : step;
  assign p_step = over ? ($signed({3'b000, p}) + $signed({4'b0000, mv}))
                       : ($signed({3'b000, p}) - $signed({4'b0000, mv}));

  // DOUT, DVALID, LOCKED and OVR change together on the rising edge that starts the next
  // conversion; a receiver samples them on any later edge of a period in which DVALID is high
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      p      <= MID;
      yh     <= MID;
      acq    <= 1'b1;
      one    <= 1'b0;
      gap    <= 1'b0;
      step   <= STEP0;
      hold   <= HOLD0;
      en_q   <= 1'b0;
      dout   <= '0;
      dvalid <= 1'b0;
      locked <= 1'b0;
      ovr    <= 1'b0;
    end else if (eoc) begin
      en_q <= en_s;
      if (!en_s || !en_q || hold != 5'd0) begin
        // EN low, EN new (the conversion just ended began before it, or is the reset interval), or
        // hold-off: discard the result while the bias settles, stay at the start of acquisition.
        // After reset conversions 0..HOLDOFF-1 are discarded, and conversion HOLDOFF is the first
        // acquisition step.
        p      <= MID;
        yh     <= MID;
        acq    <= 1'b1;
        one    <= 1'b0;
        gap    <= 1'b0;
        step   <= STEP0;
        hold   <= (!en_s || !en_q) ? HOLD0 : hold - 5'd1;
        dvalid <= 1'b0;
        locked <= 1'b0;
        ovr    <= 1'b0;
      end else if (over || under) begin
        // overrange: p moves towards the input. Beyond full scale (p already at that rail) DOUT
        // reads the rail with DVALID and OVR high, and acquisition goes on at the rail.
        p      <= clamp10(p_step);
        one    <= 1'b0;
        gap    <= slope;
        if (!slope) begin
          step <= ((step >> 1) > STEPMIN) ? (step >> 1) : STEPMIN;
          acq  <= 1'b1;
        end
        locked <= 1'b0;
        if (rail) dout <= {10{over}};
        dvalid <= rail;
        ovr    <= rail;
      end else begin
        // in range: new result, tracking; the first result after acquisition loads the history
        // with zero slope (p = y + d)
        dout   <= yc;
        dvalid <= 1'b1;
        locked <= 1'b1;
        ovr    <= 1'b0;
        yh     <= yc;
        p      <= clamp10(p_lin);
        acq    <= 1'b0;
        one    <= acq;
        gap    <= 1'b0;
        step   <= STEP0;
      end
    end else if (!en_s) begin
      // DVALID, LOCKED and OVR drop on the first CLK edge at which the synchronised EN is low
      dvalid <= 1'b0;
      locked <= 1'b0;
      ovr    <= 1'b0;
    end
endmodule
