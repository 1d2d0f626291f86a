* Small sampler with a transistor line that lost its bulk
.subckt sampler VINP VINN CLK RST_N TOPA_P TOPA_N TOPB_P TOPB_N PHI_A PHI_B VDD VSS
XMSELP OFF CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS1 TOPA_P GATE VINP sg13_lv_nmos w=3u l=0.13u
XMCAS1 GATE VDD CASC VSS sg13_lv_nmos w=1u l=0.13u
.ends sampler
