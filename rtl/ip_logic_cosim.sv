// ip_logic_cosim: ip_logic for ngspice's d_cosim (vlnggen, Verilator); P1, P1E leave active low.
// Outputs as two ports because the shim tests bits with an int (1 << i): bits 32 and up of a wider
// port would alias bits 0..4. Node lists, MSB first, ports in the order of the generated outputs.h:
//   inputs  [q8 .. q0 en rst_n clk]
//   outputs [ovr locked dvalid dout9 dout8 | dout7 .. dout0 dn9 .. dn0 dp9 .. dp0 stb p2 p1e_n p1_n]
module ip_logic_cosim (
    input  logic [11:0] din,
    output logic [4:0]  dout_v_hi,
    output logic [31:0] dout_v_lo
);
  logic [36:0] dout_v;
  logic        p1, p1e;
  assign dout_v_hi = dout_v[36:32];
  assign dout_v_lo = dout_v[31:0];
  assign dout_v[0] = !p1;
  assign dout_v[1] = !p1e;

  ip_logic u_logic (
      .clk    (din[0]),
      .rst_n  (din[1]),
      .en     (din[2]),
      .q      (din[11:3]),
      .p1     (p1),
      .p1e    (p1e),
      .p2     (dout_v[2]),
      .stb    (dout_v[3]),
      .dp     (dout_v[13:4]),
      .dn     (dout_v[23:14]),
      .dout   (dout_v[33:24]),
      .dvalid (dout_v[34]),
      .locked (dout_v[35]),
      .ovr    (dout_v[36])
  );
endmodule
