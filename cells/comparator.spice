* StrongARM comparator with NMOS input pair and output inverters

.subckt comparator INP INN CLKC OUTP OUTN VDD VSS

* Tail
XMTAIL TAIL CLKC VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4

* Input pair
XMINP DIP INP TAIL VSS sg13_lv_nmos w=16u l=0.2u ng=8
XMINN DIN INN TAIL VSS sg13_lv_nmos w=16u l=0.2u ng=8

* Latch
XMLNP LATP LATN DIP VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMLNN LATN LATP DIN VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMLPP LATP LATN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMLPN LATN LATP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* Reset
XMRLP LATP CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u
XMRLN LATN CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u
XMRDP DIP CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u
XMRDN DIN CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u

* Output inverters
XMOPN OUTP LATP VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOPP OUTP LATP VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMONN OUTN LATN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMONP OUTN LATN VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* Wire loads
XCWTAIL TAIL VSS cparasitic c=1f
XCWDIP DIP VSS cparasitic c=1f
XCWDIN DIN VSS cparasitic c=1f
XCWLATP LATP VSS cparasitic c=1.5f
XCWLATN LATN VSS cparasitic c=1.5f
XCWINP INP VSS cparasitic c=2f
XCWINN INN VSS cparasitic c=2f
XCWCLKC CLKC VSS cparasitic c=2f
.ends comparator
