* Analog core of the two-way interleaved SAR ADC: sampler, two DACs, two comparators

.subckt tiadc VINP VINN CLK RST_N PHI_A PHI_B
+ DA_P6 DA_P5 DA_P4 DA_P3 DA_P2 DA_P1 DA_P0 DA_N6 DA_N5 DA_N4 DA_N3 DA_N2 DA_N1 DA_N0
+ DB_P6 DB_P5 DB_P4 DB_P3 DB_P2 DB_P1 DB_P0 DB_N6 DB_N5 DB_N4 DB_N3 DB_N2 DB_N1 DB_N0
+ CLKC_A CLKC_B OUTA_P OUTA_N OUTB_P OUTB_N VREFP VREFN VDD VSS

XSAMPLER VINP VINN CLK RST_N TOPA_P TOPA_N TOPB_P TOPB_N PHI_A PHI_B VDD VSS sampler

* Channel A
XDACA TOPA_P TOPA_N DA_P6 DA_P5 DA_P4 DA_P3 DA_P2 DA_P1 DA_P0
+ DA_N6 DA_N5 DA_N4 DA_N3 DA_N2 DA_N1 DA_N0 VREFP VREFN VDD VSS cdac
XCMPA TOPA_P TOPA_N CLKC_A OUTA_P OUTA_N VDD VSS comparator

* Channel B
XDACB TOPB_P TOPB_N DB_P6 DB_P5 DB_P4 DB_P3 DB_P2 DB_P1 DB_P0
+ DB_N6 DB_N5 DB_N4 DB_N3 DB_N2 DB_N1 DB_N0 VREFP VREFN VDD VSS cdac
XCMPB TOPB_P TOPB_N CLKC_B OUTB_P OUTB_N VDD VSS comparator

* Estimated wire loads, top plates to comparator inputs
XCW_TAP TOPA_P VSS cparasitic c=4f
XCW_TAN TOPA_N VSS cparasitic c=4f
XCW_TBP TOPB_P VSS cparasitic c=4f
XCW_TBN TOPB_N VSS cparasitic c=4f
.ends tiadc
