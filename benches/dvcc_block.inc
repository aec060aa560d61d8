* A DVCC on its own: the real bias cell, enabled, with IBIAS from a PMOS mirror and a mid-rail
* source behind 10 Ohm. The deck adds the cell and its terminations.
VBLOCK_MID block_mid0 0 {vdd/2}
RBLOCK_MID block_mid0 block_mid 10
Xblock_mirror block_ibias vmirror vref 0 bench_bias_mirror

VBLOCK_EN block_en0 0 {vdd}
RBLOCK_EN block_en0 block_en 1k
VBLOCK_ENB block_enb0 0 0
RBLOCK_ENB block_enb0 block_enb 1k
VBLOCK_PRE block_pre0 0 0
RBLOCK_PRE block_pre0 block_pre 1k
VBLOCK_PREB block_preb0 0 {vdd}
RBLOCK_PREB block_preb0 block_preb 1k

* IMID into a kit PMOS diode, as into the mid-rail buffer
Xblock_bias block_ibias block_imid pb pc nb nc block_en block_enb block_pre block_preb vdd 0 bias
XMBLOCK_IMID block_imid block_imid vdd vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
