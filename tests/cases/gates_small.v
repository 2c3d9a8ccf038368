// Hand-written gate netlist for the tests of tools/gates_spice.py
module env_if (clk,
    rst_n,
    tx_en,
    code,
    d);
 input clk;
 input rst_n;
 input tx_en;
 input [3:0] code;
 output [3:0] d;

 wire _0_;
 wire n2;
 wire low;

 sg13g2_and2_1 _4_ (.A(tx_en),
    .B(code[1]),
    .X(_0_));
 sg13g2_and2_1 _5_ (.A(tx_en),
    .B(code[2]),
    .X(n2));
 sg13g2_dfrbp_1 \d[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_0_),
    .Q(d[0]),
    .Q_N(),
    .CLK(clk));
 sg13g2_inv_1 u2 (.A(code[3]), .Y(d[2]));
 sg13g2_tielo tie (.L_LO(low));
 sg13g2_inv_1 u3 (.A(low), .Y(d[3]));
 sg13g2_fill_1 FILLER_0_1 ();
 sg13g2_fill_1 FILLER_0_2 ();
 assign d[1] = n2;
endmodule
