* Sampling core: the clock gate and both channels' switches, mirrored about CLKS

.include cells/clkgate.spice
.include cells/bsw.spice

.subckt sampler VINP VINN CLK RST_N TOPA_P TOPA_N TOPB_P TOPB_N PHI_A PHI_B VDD VSS
XGATE CLK RST_N CLKS PHI_A PHI_B VDD VSS clkgate
XBSWA VINP VINN TOPA_P TOPA_N PHI_A CLKS VDD VSS bsw
XBSWB VINP VINN TOPB_P TOPB_N PHI_B CLKS VDD VSS bsw
.ends sampler
