// ip_logic_cosim: ip_logic with one input and one output vector, for ngspice's d_cosim (built with
// vlnggen), which would otherwise see separate ports in the order the Verilog compiler chose.
//   din[0] = clk, din[1] = rst_n, din[2] = en, din[11:3] = q[8:0]
//   dout_v[0] = p1, [1] = p1e, [2] = p2, [3] = stb, [13:4] = dp[9:0], [23:14] = dn[9:0],
//   [33:24] = dout[9:0], [34] = dvalid, [35] = locked
// d_cosim numbers a vector's bits from the MSB: the first node of the input list drives din[11], the
// last drives din[0]; the first node of the output list is dout_v[35], the last dout_v[0].
module ip_logic_cosim (
    input  logic [11:0] din,
    output logic [35:0] dout_v
);
  ip_logic #(.HOLDOFF(20)) u_logic (
      .clk    (din[0]),
      .rst_n  (din[1]),
      .en     (din[2]),
      .q      (din[11:3]),
      .p1     (dout_v[0]),
      .p1e    (dout_v[1]),
      .p2     (dout_v[2]),
      .stb    (dout_v[3]),
      .dp     (dout_v[13:4]),
      .dn     (dout_v[23:14]),
      .dout   (dout_v[33:24]),
      .dvalid (dout_v[34]),
      .locked (dout_v[35])
  );
endmodule
