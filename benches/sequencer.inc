* Sequencer in Icarus through d_cosim

* Inputs
* The bridges switch at half the logic supply with no unknown band, so a 1 ns input edge never
* reaches Icarus as x. VDDD_OK comes from the macro's detector on the macro's own VDDD.
ASEQIN [clk pd vddd_ok] [seq_clk seq_pd seq_ok] seq_adc
.model seq_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Logic
* 400 ps stands for a kit flop's clock or reset to output at 1.08 V, slow, with a light load.
ASEQ [seq_clk seq_pd seq_ok] [seq_en seq_pre_n seq_ready] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rumba_seq.vvp"] delay=400p

* Outputs
ASEQOUT [seq_en seq_pre_n seq_ready] [seq_en_a seq_pre_n_a seq_ready_a] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p

* Output buffers
XSEQEN en_l seq_en_a vddd 0 sg13g2_buf_1
XSEQPRE pre_l seq_pre_n_a vddd 0 sg13g2_inv_1
XSEQREADY ready seq_ready_a vddd 0 sg13g2_buf_2
