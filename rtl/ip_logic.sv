// ip_logic runs the converter: a conversion is 16 CLK ticks, in which it drives the core's sampling,
// autozero, amplification and strobe phases from flops and the prediction D on the DAC. At the end of
// each conversion it reads the flash, forms the result and predicts the next sample from the last two
// results. On an overrange it re-acquires in halving steps, and after reset or EN rising it waits
// HOLDOFF conversions for the bias before any result counts.
//
// Ticks: tick k runs from the k-th rising CLK edge of the conversion to the next; k.5 is the falling
// edge inside tick k.
//   P1   sampling, bottom plates on the input     [0.0,  7.0)   rising-edge flop
//   P1E  autozero, summing node closed            [0.5,  6.5)   falling-edge flop: opens half a tick
//                                                                before P1 falls (bottom-plate sampling)
//   P2   amplification, bottom plates on the DAC  [7.5, 15.5)   falling-edge flop, half-tick gaps to P1
//   STB  flash strobe                             [14.5, 15.0)  AND of a falling-edge flop (14.5..15.5)
//                                                                and a rising-edge flop (14.0..15.0):
//                                                                the two never switch at the same edge,
//                                                                so the AND cannot glitch
//   DP/DN = P2 & D / P2 & ~D, bit by bit           [7.5, 15.5)   falling-edge flops beside P2
// The flash's latches hold their decision after STB; they are read on the rising edge that ends tick
// 15 (= starts the next conversion), where y and the next prediction are formed. D changes only there,
// while P2 is low, so DP/DN switch only with P2's edges.
//
// Residue and flash: r = x - p in LSB of the 10-bit code; q[j+4] = (r > 12 j), j = -4..4.
//   c = q[1] + ... + q[7] (0..7), under = !q[0] (r <= -48), over = q[8] (r > 48).
// Reconstruction: y = p + 12 c - 42 (mid-point of the decided 12-LSB bin), yc = clamp(y, 0, 1023).
// Prediction (tracking): p[n] = clamp(2 y[n-1] - y[n-2] + d, 0, 1023), d pseudo-random in -6..5, one
//   full flash bin of dither: without it the reconstruction grid y = p - 42 + 12 c repeats along a slow
//   input and the quantization error becomes tonal. The same p drives the DAC and the reconstruction,
//   so the dither is subtracted exactly. The history holds clamped results (yc). The LFSR steps on
//   every CLK rising edge, 16 steps a conversion (odd period 65535, so the sampled sequence keeps the
//   full period); at the boundary d = floor(12 * lfsr[15:8] / 256) - 6.
// Acquisition (after the hold-off, and on any overrange): slope cleared, p moves from the last
//   prediction by +-step on the overrange sign (over: up); step is 256 on entry and halves on each
//   further overrange to a floor of 64. The first in-range conversion loads the history with its y,
//   so prediction resumes with zero slope (p = y + d), and LOCKED rises.
// Beyond full scale: an over with p already at 1023, or an under with p at 0, gives DOUT = that rail
//   with DVALID and OVR high and LOCKED low for the next conversion period; p stays at the rail and
//   acquisition goes on. An input up to 48 LSB beyond a rail is still in range: DOUT = 1023 or 0,
//   clamped, with OVR low.
// Hold-off: after reset releases or EN rises the converter is held at the start of acquisition for
//   HOLDOFF full conversions (the bias settles) with DVALID, LOCKED and OVR low; the phases keep
//   running. After reset (EN high) conversions 0..HOLDOFF-1 are discarded (conversion 0 starts on the
//   third rising CLK edge after RST_N rises, with P1 and P1E still high from reset), conversion HOLDOFF
//   is the first acquisition step and DVALID/LOCKED can rise at the start of conversion HOLDOFF+1 at
//   the earliest. The conversion in progress when the synchronised EN rises is discarded too, then
//   HOLDOFF full ones. HOLDOFF is set here only: the wrapper, the benches and model/logic_ref.py take
//   this default.
// Outputs: DOUT = yc of every in-range conversion (or the rail, above), updated on the rising edge
//   that starts the next conversion. DVALID is a level: high for the conversion period after each new
//   DOUT (continuously high while tracking), low after an overrange away from the rails or in the
//   hold-off; DOUT, DVALID and OVR change together on that CLK edge, so a receiver samples them on any
//   later CLK edge of the period where DVALID is high (e.g. on P1 falling). LOCKED is high while
//   tracking. DVALID, LOCKED and OVR drop on the first CLK edge at which the synchronised EN is low.
// Reset: RST_N low clears every flop at once and holds phase 1 (P1 and P1E high, every other output
// low), so the core's nodes keep a DC path; its release is synchronised to CLK (two flops), and P1
// and P1E stay high from reset into conversion 0. EN passes through a two-flop synchroniser. No
// initial blocks, no X sources.
module ip_logic #(
    // conversions held after reset release or EN rising, 0..31: at mid-scale the outputs settle
    // (CMFB within 10 mV, residue within 1/4 LSB) in 9 to 12 conversions (make startup-record);
    // with 16 the lock bench at ss_cold locked once on wrong data (stim 1, and stim 0 at VCM + 0.1 V)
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
  localparam logic [8:0]  STEP0   = 9'd256;
  localparam logic [8:0]  STEPMIN = 9'd64;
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
  // t is the tick in progress; it is 15 in reset so that the first rising edge after the internal
  // release starts tick 0.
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
      p1    <= (t == 4'd15) || (t <= 4'd5);        // next tick in 0..6
      stb_p <= (t == 4'd13);                       // next tick is 14
    end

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

  assign stb = stb_n & stb_p;                      // [14.5, 15.0)

  // ---------------------------------------------------------------- dither
  logic [15:0] lfsr;
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) lfsr <= SEED;
    else          lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

  /* verilator lint_off UNUSEDSIGNAL */
  logic [11:0]       u12;               // 12 * lfsr[15:8]; d uses its top 4 bits
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [4:0] d;                 // -6..5
  assign u12 = {1'b0, lfsr[15:8], 3'b000} + {2'b00, lfsr[15:8], 2'b00};
  assign d   = $signed({1'b0, u12[11:8]}) - 5'sd6;
  logic signed [12:0] d13;              // d sign-extended
  assign d13 = {{8{d[4]}}, d};

  // ---------------------------------------------------------------- flash decode, reconstruction
  logic [2:0]         c;
  logic               over, under;
  logic signed [12:0] y;                // p + 12 c - 42: -42 .. 1065
  logic [9:0]         yc;
  assign c     = {2'b00, q[1]} + {2'b00, q[2]} + {2'b00, q[3]} + {2'b00, q[4]} + {2'b00, q[5]}
               + {2'b00, q[6]} + {2'b00, q[7]};
  assign over  = q[8];
  assign under = !q[0];
  assign y     = $signed({3'b000, p}) + $signed({8'd0, c, 2'b00}) + $signed({7'd0, c, 3'b000})
               - 13'sd42;
  assign yc    = clamp10(y);

  // ---------------------------------------------------------------- predictor and acquisition
  logic [9:0]         yh;               // previous result y[n-1] (clamped)
  logic               acq;              // acquiring: the next in-range result resets the history
  logic [8:0]         step;             // move applied at the next overrange
  logic [4:0]         hold;             // full conversions still to discard
  logic               en_q;             // EN seen at the previous conversion boundary
  logic signed [12:0] p_lin;            // 2 y[n] - y[n-1] + d, or y[n] + d on the first in-range result
  logic signed [12:0] p_step;           // p +- step
  logic               rail;             // the overrange is beyond full scale: p already at its end
  assign p_lin  = acq ? ($signed({3'b000, yc}) + d13)
                      : ($signed({2'b00, yc, 1'b0}) - $signed({3'b000, yh}) + d13);
  assign p_step = over ? ($signed({3'b000, p}) + $signed({4'b0000, step}))
                       : ($signed({3'b000, p}) - $signed({4'b0000, step}));
  assign rail   = over ? (p == 10'd1023) : (p == 10'd0);

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      p      <= MID;
      yh     <= MID;
      acq    <= 1'b1;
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
        // hold-off: discard the result, stay at the start of acquisition
        p      <= MID;
        yh     <= MID;
        acq    <= 1'b1;
        step   <= STEP0;
        hold   <= (!en_s || !en_q) ? HOLD0 : hold - 5'd1;
        dvalid <= 1'b0;
        locked <= 1'b0;
        ovr    <= 1'b0;
      end else if (over || under) begin
        // overrange: acquisition, p moves by +-step, step halves to its floor; at a rail, the
        // clipped result
        p      <= clamp10(p_step);
        step   <= (step > STEPMIN) ? (step >> 1) : STEPMIN;
        acq    <= 1'b1;
        locked <= 1'b0;
        if (rail) dout <= {10{over}};
        dvalid <= rail;
        ovr    <= rail;
      end else begin
        // in range: new result, tracking
        dout   <= yc;
        dvalid <= 1'b1;
        locked <= 1'b1;
        ovr    <= 1'b0;
        yh     <= yc;
        p      <= clamp10(p_lin);
        acq    <= 1'b0;
        step   <= STEP0;
      end
    end else if (!en_s) begin
      dvalid <= 1'b0;
      locked <= 1'b0;
      ovr    <= 1'b0;
    end
endmodule
