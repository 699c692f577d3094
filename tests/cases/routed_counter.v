module counter (clk,
    dec,
    rst_n,
    code);
 input clk;
 input dec;
 input rst_n;
 output [7:0] code;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire _09_;
 wire _10_;
 wire enable;
 wire gated_clock;
 wire net1;

 sg13g2_nand4_1 _11_ (.B(code[7]),
    .C(code[4]),
    .A(code[6]),
    .Y(_08_),
    .D(code[5]));
 sg13g2_nand3_1 _12_ (.B(code[3]),
    .C(code[1]),
    .A(code[2]),
    .Y(_09_));
 sg13g2_o21ai_1 _13_ (.B1(code[0]),
    .Y(_00_),
    .A1(_08_),
    .A2(_09_));
 sg13g2_nor2b_2 _14_ (.A(dec),
    .B_N(net1),
    .Y(enable));
 sg13g2_and2_1 _15_ (.A(clk),
    .B(enable),
    .X(gated_clock));
 sg13g2_dfrbp_1 \code[0]$_DFF_PN0_  (.RESET_B(net1),
    .D(_00_),
    .Q(code[0]),
    .Q_N(_10_),
    .CLK(gated_clock));
 sg13g2_dfrbp_1 \code[1]$_DFF_NN0_  (.RESET_B(net1),
    .D(_01_),
    .Q(code[1]),
    .Q_N(_01_),
    .CLK(_10_));
 sg13g2_dfrbp_1 \code[2]$_DFF_NN0_  (.RESET_B(net1),
    .D(_02_),
    .Q(code[2]),
    .Q_N(_02_),
    .CLK(_01_));
 sg13g2_dfrbp_1 \code[3]$_DFF_NN0_  (.RESET_B(net1),
    .D(_03_),
    .Q(code[3]),
    .Q_N(_03_),
    .CLK(_02_));
 sg13g2_dfrbp_1 \code[4]$_DFF_NN0_  (.RESET_B(rst_n),
    .D(_04_),
    .Q(code[4]),
    .Q_N(_04_),
    .CLK(_03_));
 sg13g2_dfrbp_1 \code[5]$_DFF_NN0_  (.RESET_B(net1),
    .D(_05_),
    .Q(code[5]),
    .Q_N(_05_),
    .CLK(_04_));
 sg13g2_dfrbp_1 \code[6]$_DFF_NN0_  (.RESET_B(net1),
    .D(_06_),
    .Q(code[6]),
    .Q_N(_06_),
    .CLK(_05_));
 sg13g2_dfrbp_1 \code[7]$_DFF_NN0_  (.RESET_B(net1),
    .D(_07_),
    .Q(code[7]),
    .Q_N(_07_),
    .CLK(_06_));
 sg13g2_buf_1 fanout1 (.A(rst_n),
    .X(net1));
endmodule
