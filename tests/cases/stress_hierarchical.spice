* Small sampler for the terminal-pair derivation, written as a schematic

.subckt side VIN TOP OFF VDD VSS
XMS1 TOP GATE VIN VSS sg13_lv_nmos w=3u l=0.13u
XMS2 TOP GATE VIN VSS sg13_lv_nmos w=3u l=0.13u
XMIN BOTTOM GATE VIN VSS sg13_lv_nmos w=4u l=0.13u
XMTOP GATE LINK BOOST BOOST sg13_lv_pmos w=1u l=0.13u
XMCAS1 GATE VDD CASC VSS sg13_lv_nmos
+ w=1u l=0.13u
XMOFF1 CASC OFF VSS VSS sg13_lv_nmos w=1u l=0.13u $ pull-down
XCB BOOST BOTTOM cap_cmim w=20u l=20u
XCW GATE VSS cparasitic c=4f
.ends side

.subckt sampler VINP VINN CLK RST_N TOPA_P TOPA_N TOPB_P TOPB_N PHI_A PHI_B VDD VSS
XMSELP OFF CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSELN OFF CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XP VINP TOPA_P OFF VDD VSS side
XN VINN TOPA_N OFF VDD VSS side
XMDP TOPA_P VSS VINN VSS sg13_lv_nmos w=3u l=0.13u m=8
.ends sampler

.subckt load TOPP VSS
XM1 TOPP TOPP VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends load
