module menca_seq (bias_pd,
    clk,
    cm_pre,
    pd,
    phi1,
    phi1a,
    phi2,
    ready,
    sample,
    VDD,
    VSS,
    gain,
    sin,
    sri);
 output bias_pd;
 input clk;
 output cm_pre;
 input pd;
 output phi1;
 output phi1a;
 output phi2;
 output ready;
 output sample;
 inout VDD;
 inout VSS;
 input [1:0] gain;
 output [3:0] sin;
 output [3:0] sri;

 wire _000_;
 wire net1;
 wire net2;
 wire \state[1] ;

 sg13g2_buf_1 input1 (.VDD(VDD),
    .VSS(VSS),
    .A(pd),
    .X(net1));
 sg13g2_inv_1 _10_ (.VDD(VDD),
    .VSS(VSS),
    .A(net1),
    .Y(_000_));
 sg13g2_dfrbpq_1 \state[1]$_DFF_PN0_  (.RESET_B(_000_),
    .VSS(VSS),
    .VDD(VDD),
    .D(gain[0]),
    .Q(\state[1] ),
    .CLK(clk));
 sg13g2_dfrbpq_1 \bias_pd$_DFFE_PP1P_  (.RESET_B(_000_),
    .VSS(VSS),
    .VDD(VDD),
    .D(net2),
    .Q(bias_pd),
    .CLK(clk));
 sg13g2_tiehi \release_sync[0]$_DFF_PP1__1  (.VDD(VDD),
    .VSS(VSS),
    .L_HI(net2));
 sg13g2_inv_1 _11_ (.VDD(VDD),
    .VSS(VSS),
    .A(gain[1]),
    .Y(sri[3]));
 sg13g2_fill_1 FILLER_0_0 (.VDD(VDD),
    .VSS(VSS));
 sg13g2_buf_1 output0 (.VDD(VDD),
    .VSS(VSS),
    .A(\state[1] ),
    .X(cm_pre));
 sg13g2_buf_1 output1 (.VDD(VDD),
    .VSS(VSS),
    .A(\state[1] ),
    .X(phi1));
 sg13g2_buf_1 output2 (.VDD(VDD),
    .VSS(VSS),
    .A(\state[1] ),
    .X(phi1a));
 sg13g2_buf_1 output3 (.VDD(VDD),
    .VSS(VSS),
    .A(\state[1] ),
    .X(phi2));
 sg13g2_buf_1 output4 (.VDD(VDD),
    .VSS(VSS),
    .A(\state[1] ),
    .X(ready));
 sg13g2_buf_1 output5 (.VDD(VDD),
    .VSS(VSS),
    .A(\state[1] ),
    .X(sample));
 sg13g2_buf_1 output6 (.VDD(VDD),
    .VSS(VSS),
    .A(\state[1] ),
    .X(sin[0]));
 sg13g2_buf_1 output7 (.VDD(VDD),
    .VSS(VSS),
    .A(\state[1] ),
    .X(sin[1]));
 sg13g2_buf_1 output8 (.VDD(VDD),
    .VSS(VSS),
    .A(\state[1] ),
    .X(sin[2]));
 sg13g2_buf_1 output9 (.VDD(VDD),
    .VSS(VSS),
    .A(\state[1] ),
    .X(sin[3]));
 sg13g2_buf_1 output10 (.VDD(VDD),
    .VSS(VSS),
    .A(\state[1] ),
    .X(sri[0]));
 sg13g2_buf_1 output11 (.VDD(VDD),
    .VSS(VSS),
    .A(\state[1] ),
    .X(sri[1]));
 sg13g2_buf_1 output12 (.VDD(VDD),
    .VSS(VSS),
    .A(\state[1] ),
    .X(sri[2]));
endmodule
