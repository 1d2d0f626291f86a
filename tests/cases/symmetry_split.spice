* sampler, extracted by Magic
.subckt sampler VINP VINN CLK RST_N TOPA_P TOPA_N TOPB_P TOPB_N PHI_A PHI_B VDD VSS
X0 VDD clks_a xbswa_off VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X1 VDD clks_b xbswb_off VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
Cw0 xbswa_off VSS 10f
Cw1 xbswb_off VSS 1.02e-14
Cw2 xbswa_off PHI_A 0.5f
Cw3 xbswb_off PHI_B 0.5f
Cw4 xbswa_xp_gate VSS 4f
Cw5 xbswb_xp_gate VSS 4f
Cw6 xbswa_xn_gate VSS 4f
Cw7 xbswb_xn_gate VSS 4.1f
Cw8 xbswa_xp_boost VSS 8f
Cw9 xbswb_xp_boost VSS 8f
Cw10 xbswa_xn_boost VSS 8f
Cw11 xbswb_xn_boost VSS 8f
Cw12 clks_a VSS 30f
Cw13 clks_b VSS 29.9f
Cw14 clks_a clks_b 0.1f
Cw15 clks_a VDD
+ 2f
Cw16 clks_b VDD 2f
.ends
