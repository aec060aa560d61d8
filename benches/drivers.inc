* CLK (10 MHz) and PD through kit buffers with 1 ns edges, on a logic supply of the bench's own
VDDDRIVE vddd_drive 0 {vddd}
VCLK clk_source 0 pulse(0 {vddd} 25n 1n 1n 49n 100n)
XBUFCLK clk clk_source vddd_drive 0 sg13g2_buf_1
XBUFPD pd pd_source vddd_drive 0 sg13g2_buf_1
