* Master sampling-clock gate and channel-select divider

.subckt clkgate_inv A Y VDD VSS wp=1u wn=0.5u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={l}
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l}
.ends clkgate_inv

.subckt clkgate_nand A B Y VDD VSS wp=1u wn=1u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A MID VSS sg13_lv_nmos w={wn} l=0.13u
XMNB MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends clkgate_nand

.subckt clkgate_nor A B Y VDD VSS wp=2u wn=0.5u
XMPA MID A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B MID VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends clkgate_nor

* Transmission gate, on while EN is high
.subckt clkgate_tg A Y EN EN_N VDD VSS
XMN A EN Y VSS sg13_lv_nmos w=0.5u l=0.13u
XMP A EN_N Y VDD sg13_lv_pmos w=1u l=0.13u
.ends clkgate_tg

.subckt clkgate CLK RST_N CLKS PHI_A PHI_B VDD VSS

* Input buffer
XBUF1 CLK CLK_N VDD VSS clkgate_inv wp=2u wn=1u
XBUF2 CLK_N CLK_I VDD VSS clkgate_inv wp=6u wn=3u

* Reset. The divider gets it in two stages, well before DCLK rises, so that a release on
* the falling CLK toggles it on that edge. The CLKS gate gets it two slow stages later,
* after CLK_I has fallen, so that the release cannot cut a pulse out of CLKS.
XRST1 RST_N RST VDD VSS clkgate_inv wp=1u wn=0.5u
XRST2 RST RST_I VDD VSS clkgate_inv wp=2u wn=1u
XRST3 RST_I RST_D VDD VSS clkgate_inv wp=0.5u wn=0.3u l=0.4u
XRST4 RST_D RST_G VDD VSS clkgate_inv wp=1u wn=0.5u l=0.4u

* CLKS gate and driver
XGATE CLK_I RST_G CLKS_N VDD VSS clkgate_nand wp=10u wn=10u
XDRV CLKS_N CLKS VDD VSS clkgate_inv wp=32u wn=16u

* Divider clock: the falling CLK, delayed so that the selects change well after CLKS has fallen
XDLY1 CLK_I DLY1 VDD VSS clkgate_inv wp=0.6u wn=0.3u $ minimum length, because the drawn wiring now supplies the delay
XDLY2 DLY1 DLY2 VDD VSS clkgate_inv wp=0.6u wn=0.3u $ as XDLY1
XDLY3 DLY2 DCLK VDD VSS clkgate_inv wp=2u wn=1u $ DCLK carries 11 fF of wire
XDLY4 DCLK DCLK_N VDD VSS clkgate_inv wp=2u wn=1u $ DCLK_N carries 10 fF of wire

* Toggle flip-flop on the rising DCLK, cleared to PHI_A low
XTG1 TOGGLE MASTER DCLK_N DCLK VDD VSS clkgate_tg
XMNAND MASTER RST_I MASTER_N VDD VSS clkgate_nand wp=2u wn=2u $ MASTER_N crosses the cell and charges SLAVE
XMFB MASTER_N MASTER_FB VDD VSS clkgate_inv wp=0.5u wn=0.3u
XTG2 MASTER_FB MASTER DCLK DCLK_N VDD VSS clkgate_tg
XTG3 MASTER_N SLAVE DCLK DCLK_N VDD VSS clkgate_tg
XSNOR SLAVE RST STATE VDD VSS clkgate_nor wp=3u wn=1u $ STATE carries 12 fF of wire
XSFB STATE TOGGLE VDD VSS clkgate_inv wp=2u wn=1u $ TOGGLE carries 17 fF of wire
XTG4 TOGGLE SLAVE DCLK_N DCLK VDD VSS clkgate_tg

* Select drivers
XPA1 STATE PHI_A_N VDD VSS clkgate_inv wp=1u wn=0.5u
XPA2 PHI_A_N PHI_A VDD VSS clkgate_inv wp=3u wn=1.5u
XPB1 TOGGLE PHI_B_N VDD VSS clkgate_inv wp=2u wn=1u $ PHI_B crosses the cell, so its path needs the speed
XPB2 PHI_B_N PHI_B VDD VSS clkgate_inv wp=3u wn=1.5u
.ends clkgate
