module tiny (CLK,
    Q,
    RN);
 input CLK;
 output Q;
 input RN;

 wire \state[0] ;
 wire _1_;

 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.D(_1_),
    .RESET_B(RN),
    .CLK(CLK),
    .Q(\state[0] ));
 sg13g2_inv_1 _2_ (.A(\state[0] ),
    .Y(_1_));
 sg13g2_inv_1 output1 (.A(\state[0] ),
    .Y(Q));
 sg13g2_decap_4 DECAP_0 ();
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
