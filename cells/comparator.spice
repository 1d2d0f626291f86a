* StrongARM comparator, NMOS input, outputs low while CLKC is low

.subckt comparator INP INN CLKC OUTP OUTN VDD VSS

* Clock input
* The logic drives CLKC from a nor3_2, whose PMOS stack is slow with any load, so the pin sees
* one small inverter. Its output feeds two drivers: one for the latch core, strong on the rising
* edge that starts a decision, and one for the output NAND, strong on the falling edge that
* resets the outputs.
XMCKP CLKB CLKC VDD VDD sg13_lv_pmos w=2.2u l=0.13u $ under 10 fF on the pin with XMCKN
XMCKN CLKB CLKC VSS VSS sg13_lv_nmos w=2u l=0.13u
XMCCP CLKCORE CLKB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 $ tail and reset devices, decision edge
XMCCN CLKCORE CLKB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ a slower fall leaves kickback on the top plates
XMCOP CLKOUT CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u $ the foot has time until the latch decides
XMCON CLKOUT CLKB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ output reset edge

* Tail
XMTAIL TAIL CLKCORE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ strong switch, the pair sets the current

* Input pair
* The pair area sets the offset, and L = 0.5u keeps its threshold low and its
* roll-off with L mismatch small.
XMINP DIP INP TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=8 $ 8 um2 for about 2 mV of the offset sigma
XMINN DIN INN TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=8 $ as XMINP

* Latch
XMLNP LATP LATN DIP VSS sg13_lv_nmos w=4u l=0.2u ng=2 $ offset share about half of the pair's
XMLNN LATN LATP DIN VSS sg13_lv_nmos w=4u l=0.2u ng=2 $ as XMLNP
XMLPP LATP LATN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ regenerates faster at 1.08 V, -40 C than 0.2u despite its higher |Vt|
XMLPN LATN LATP VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ as XMLPP

* Reset
* Both pairs of nodes are also shorted together while CLKC is low, so that a
* decision leaves no memory after a 0.3 ns reset.
XMRLP LATP CLKCORE VDD VDD sg13_lv_pmos w=2u l=0.13u $ latch level again within 0.3 ns at slow_cold
XMRLN LATN CLKCORE VDD VDD sg13_lv_pmos w=2u l=0.13u $ as XMRLP
XMRDP DIP CLKCORE VDD VDD sg13_lv_pmos w=2u l=0.13u $ also recharges the tail through the pair at 0.9 V input
XMRDN DIN CLKCORE VDD VDD sg13_lv_pmos w=2u l=0.13u $ as XMRDP
XMEQL LATP CLKCORE LATN VDD sg13_lv_pmos w=1.5u l=0.13u $ equaliser
XMEQD DIP CLKCORE DIN VDD sg13_lv_pmos w=2u l=0.13u $ equaliser, the slowest nodes at 0.9 V input

* Outputs
* Each gated inverter takes its pull-up source from the opposite latch node, so X rises only
* once the latch has split by more than |Vt|. While both latch nodes sit at the metastable
* level both outputs stay low, and the ready OR can't fire early.
XMGPP XP LATP LATN VDD sg13_lv_pmos w=1u l=0.13u $ wider slows the latch more than it speeds X
XMGPN XP LATP VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ X low before the next CLKC rise, or the next decision is slowed
XMGNP XN LATN LATP VDD sg13_lv_pmos w=1u l=0.13u $ as XMGPP
XMGNN XN LATN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMGPN

* NAND with the clock, so that the outputs fall as soon as CLKC falls rather than after the
* latch has reset. Both sides share the foot, because only one of them ever pulls down.
XMYPP YP XP VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ holds the loser's Y high, light on X
XMYPC YP CLKOUT VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ output reset edge, each um loads CLKOUT
XMYPN YP XP YS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ with the foot drives the driver's 24 fF, wider loads X
XMYNP YN XN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMYPP
XMYNC YN CLKOUT VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ as XMYPC
XMYNN YN XN YS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ as XMYPN
XMYS YS CLKOUT VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ shared foot, wider buys little

* Drivers, each the output stage of the kit's inv_8 and buf_8, for the routed logic's 56 fF
XMOPP OUTP YP VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8 $ decision edge
XMOPN OUTP YP VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8 $ reset edge, half as wide costs 30 ps of reset for 10 ps of decision
XMONP OUTN YN VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8 $ as XMOPP
XMONN OUTN YN VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8 $ as XMOPN

* Wire loads
XCWTAIL TAIL VSS cparasitic c=1f
XCWDIP DIP VSS cparasitic c=1f
XCWDIN DIN VSS cparasitic c=1f
XCWLATP LATP VSS cparasitic c=1.5f
XCWLATN LATN VSS cparasitic c=1.5f
XCWINP INP VSS cparasitic c=2f
XCWINN INN VSS cparasitic c=2f
XCWCLKC CLKC VSS cparasitic c=0.5f
XCWCLKB CLKB VSS cparasitic c=1f
XCWCLKCORE CLKCORE VSS cparasitic c=1.5f
XCWCLKOUT CLKOUT VSS cparasitic c=1f
XCWOUTP OUTP VSS cparasitic c=0.5f
XCWOUTN OUTN VSS cparasitic c=0.5f
XCWXP XP VSS cparasitic c=0.5f
XCWXN XN VSS cparasitic c=0.5f
XCWYP YP VSS cparasitic c=1f
XCWYN YN VSS cparasitic c=1f
.ends comparator
