.SUBCKT sg13g2_nand4_1 Y A B C D VDD VSS
.ENDS
.SUBCKT sg13g2_nand3_1 Y A B C VDD VSS
.ENDS
.SUBCKT sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
.ENDS
.SUBCKT sg13g2_nor2b_2 Y A B_N VDD VSS
.ENDS
.SUBCKT sg13g2_and2_1 X A B VDD VSS
.ENDS
.SUBCKT sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ENDS
.SUBCKT sg13g2_buf_1 X A VDD VSS
.ENDS
