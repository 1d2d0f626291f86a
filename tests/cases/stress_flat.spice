* sampler, extracted by Magic
.subckt sampler VINP VINN CLK RST_N TOPA_P TOPA_N TOPB_P TOPB_N PHI_A PHI_B VDD VSS
X0 OFF CLK VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X1 OFF CLK VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X2 TOPA_P xp_gate VINP VSS sg13_lv_nmos w=3u l=0.13u pre_layout=0
X3 VINP xp_gate TOPA_P VSS sg13_lv_nmos w=3u l=0.13u pre_layout=0
X4 xp_bottom xp_gate VINP VSS sg13_lv_nmos w=4u l=0.13u pre_layout=0
X5 xp_gate xp_link xp_boost xp_boost sg13_lv_pmos w=1u l=0.13u pre_layout=0
X6 xp_casc VDD xp_gate VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X7 xp_casc OFF VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X8 TOPA_N xn_gate VINN VSS sg13_lv_nmos w=3u l=0.13u pre_layout=0
X9 TOPA_N xn_gate VINN VSS sg13_lv_nmos w=3u l=0.13u pre_layout=0
X10 xn_bottom xn_gate VINN VSS sg13_lv_nmos w=4u l=0.13u pre_layout=0
X11 xn_gate xn_link xn_boost xn_boost sg13_lv_pmos w=1u l=0.13u pre_layout=0
X12 xn_gate VDD xn_casc VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X13 xn_casc OFF VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X14 TOPA_P VSS VINN VSS sg13_lv_nmos w=3u l=0.13u m=8 pre_layout=0
X15 xp_boost xp_bottom cap_cmim w=20u l=20u
X16 xn_boost xn_bottom cap_cmim w=20u l=20u
Cw0 VSS xp_gate 4.12e-15
Cw1 VSS xn_gate 4.08e-15
Cw2 CLK OFF 0.31e-15
.ends sampler
