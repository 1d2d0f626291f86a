* Bootstrapped switch pair of one channel, with the channel select embedded

* One side. While on, GATE sits at VIN plus the bootstrap capacitor's voltage, up to about
* 2 V. Every body is at VSS. Three pairs go above 1.6 V while tracking, and all three are
* recorded exceptions: the main switch's and XMIN's gate to bulk, across an inverted channel
* that shields the oxide, and the cascodes' drain junction to bulk, a reverse-biased
* junction far from breakdown.
.subckt bsw_side VIN TOP OFF OFF_LATE ON PHI_N VDD VSS

* Main switch, one instance per finger so that each draws its own mismatch
XMS1 TOP GATE VIN VSS sg13_lv_nmos w=3u l=0.13u
XMS2 TOP GATE VIN VSS sg13_lv_nmos w=3u l=0.13u
XMS3 TOP GATE VIN VSS sg13_lv_nmos w=3u l=0.13u
XMS4 TOP GATE VIN VSS sg13_lv_nmos w=3u l=0.13u
XMS5 TOP GATE VIN VSS sg13_lv_nmos w=3u l=0.13u
XMS6 TOP GATE VIN VSS sg13_lv_nmos w=3u l=0.13u
XMS7 TOP GATE VIN VSS sg13_lv_nmos w=3u l=0.13u
XMS8 TOP GATE VIN VSS sg13_lv_nmos w=3u l=0.13u

* Bootstrap capacitor and its recharge
XCB BOOST BOTTOM cap_cmim w=20u l=20u
XMCHG BOOST GATE VDD BOOST sg13_lv_pmos w=2u l=0.13u
XMBOT BOTTOM OFF_LATE VSS VSS sg13_lv_nmos w=1u l=0.13u

* Capacitor across gate and input while on
XMTOP GATE LINK BOOST BOOST sg13_lv_pmos w=1u l=0.13u
XMIN BOTTOM GATE VIN VSS sg13_lv_nmos w=4u l=0.13u
XMLNKP LINK GATE BOOST BOOST sg13_lv_pmos w=0.5u l=0.13u
XMLNKN LINK ON BOTTOM VSS sg13_lv_nmos w=1u l=0.13u

* Gate pull-downs through the cascode, split as the select above
XMCAS1 GATE VDD CASC VSS sg13_lv_nmos w=1u l=0.13u
XMCAS2 GATE VDD CASC VSS sg13_lv_nmos w=1u l=0.13u
XMCAS3 GATE VDD CASC VSS sg13_lv_nmos w=1u l=0.13u
XMCAS4 GATE VDD CASC VSS sg13_lv_nmos w=1u l=0.13u
XMCAS5 GATE VDD CASC VSS sg13_lv_nmos w=1u l=0.13u
XMCAS6 GATE VDD CASC VSS sg13_lv_nmos w=1u l=0.13u
XMCAS7 GATE VDD CASC VSS sg13_lv_nmos w=1u l=0.13u
XMCAS8 GATE VDD CASC VSS sg13_lv_nmos w=1u l=0.13u
XMOFF1 CASC OFF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFF2 CASC OFF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFF3 CASC OFF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFF4 CASC OFF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFF5 CASC OFF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFF6 CASC OFF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFF7 CASC OFF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFF8 CASC OFF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMHOLD CASC PHI_N VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends bsw_side

.subckt bsw VINP VINN TOPP TOPN PHI CLKS VDD VSS

* Select: OFF is low only while PHI and CLKS are both high. Its rising edge is the sampling
* edge. The kit draws a length error of 2 nm per instance whatever its width, about 1.5 % of
* drive at 0.13 um, so every device on that edge is split into 1 um fingers, each its own
* instance, to average it.
XMSELP1 OFF CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSELP2 OFF CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSELP3 OFF CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSELP4 OFF CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSELP5 OFF CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSELP6 OFF CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSELP7 OFF CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSELP8 OFF CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSELP9 OFF CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSELP10 OFF CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSELP11 OFF CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSELP12 OFF CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSELPHI OFF PHI VDD VDD sg13_lv_pmos w=2u l=0.13u
XMSELN1 OFF CLKS SELMID VSS sg13_lv_nmos w=4u l=0.13u
XMSELN2 SELMID PHI VSS VSS sg13_lv_nmos w=4u l=0.13u

* ON follows OFF by one stage and OFF_LATE by four. The bottom plates are pulled down only
* after the gates have fallen, so that XMBOT does not draw on the input through XMIN
* while the main switch is still on.
XMONP ON OFF VDD VDD sg13_lv_pmos w=2u l=0.13u
XMONN ON OFF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMLATE1P LATE1 ON VDD VDD sg13_lv_pmos w=0.5u l=0.3u
XMLATE1N LATE1 ON VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XMLATE2P LATE2 LATE1 VDD VDD sg13_lv_pmos w=0.5u l=0.3u
XMLATE2N LATE2 LATE1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XMLATE3P OFF_LATE LATE2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMLATE3N OFF_LATE LATE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPHP PHI_N PHI VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPHN PHI_N PHI VSS VSS sg13_lv_nmos w=0.5u l=0.13u

XP VINP TOPP OFF OFF_LATE ON PHI_N VDD VSS bsw_side
XN VINN TOPN OFF OFF_LATE ON PHI_N VDD VSS bsw_side

* Cross-coupled dummies, each drawn as the main switch's eight fingers
XMDP TOPP VSS VINN VSS sg13_lv_nmos w=3u l=0.13u m=8
XMDN TOPN VSS VINP VSS sg13_lv_nmos w=3u l=0.13u m=8
.ends bsw
