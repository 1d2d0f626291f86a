* Top-plate-sampled 7-bit binary DAC, one array per side, with its drivers and reference decoupling

* Unit arrays. Every unit is its own cap_cmim instance, so that each draws its own mismatch.
.subckt cdac_unit1 TOP BOT
XC1 TOP BOT cap_cmim w=1.15u l=1.15u
.ends cdac_unit1

.subckt cdac_unit2 TOP BOT
XU1 TOP BOT cdac_unit1
XU2 TOP BOT cdac_unit1
.ends cdac_unit2

.subckt cdac_unit4 TOP BOT
XU1 TOP BOT cdac_unit2
XU2 TOP BOT cdac_unit2
.ends cdac_unit4

.subckt cdac_unit8 TOP BOT
XU1 TOP BOT cdac_unit4
XU2 TOP BOT cdac_unit4
.ends cdac_unit8

.subckt cdac_unit16 TOP BOT
XU1 TOP BOT cdac_unit8
XU2 TOP BOT cdac_unit8
.ends cdac_unit16

.subckt cdac_unit32 TOP BOT
XU1 TOP BOT cdac_unit16
XU2 TOP BOT cdac_unit16
.ends cdac_unit32

.subckt cdac_unit64 TOP BOT
XU1 TOP BOT cdac_unit32
XU2 TOP BOT cdac_unit32
.ends cdac_unit64

* Bottom-plate driver: a VDD inverter, then an inverter between the references.
* D high puts the bottom plate at VREFP.
.subckt cdac_driver D BOT VREFP VREFN VDD VSS wp=1u wn=0.5u
XMP1 DB D VDD VDD sg13_lv_pmos w={max(wp/3, 0.3u)} l=0.13u
XMN1 DB D VSS VSS sg13_lv_nmos w={max(wn/3, 0.15u)} l=0.13u
XMP2 BOT DB VREFP VDD sg13_lv_pmos w={wp} l=0.13u
XMN2 BOT DB VREFN VSS sg13_lv_nmos w={wn} l=0.13u
.ends cdac_driver

* One side: 64 to 1 units, a dummy unit and the attenuation capacitor
.subckt cdac_half TOP D6 D5 D4 D3 D2 D1 D0 VREFP VREFN VDD VSS
XA6 TOP B6 cdac_unit64
XA5 TOP B5 cdac_unit32
XA4 TOP B4 cdac_unit16
XA3 TOP B3 cdac_unit8
XA2 TOP B2 cdac_unit4
XA1 TOP B1 cdac_unit2
XA0 TOP B0 cdac_unit1
XAD TOP VREFN cdac_unit1

* 200 fF gives the DAC about 0.48 of the top plate once the extracted switch and the comparator load it,
* so full scale is about 0.98 V rather than 1.0 V (bit weights of the model's block runs at tt)
XCATT TOP VREFN cap_cmim w=11.55u l=11.55u

* Drivers, widths scaled with the load. The MSB PMOS settles 64 LSB to a quarter LSB
* in 0.25 ns at ss and -40 C with its source at the 1.0 V reference. Each pre-driver is
* a third of its driver.
XD6 D6 B6 VREFP VREFN VDD VSS cdac_driver wp=24u wn=8u
XD5 D5 B5 VREFP VREFN VDD VSS cdac_driver wp=12u wn=4u
XD4 D4 B4 VREFP VREFN VDD VSS cdac_driver wp=6u wn=2u
XD3 D3 B3 VREFP VREFN VDD VSS cdac_driver wp=3u wn=1u
XD2 D2 B2 VREFP VREFN VDD VSS cdac_driver wp=1.5u wn=0.5u
XD1 D1 B1 VREFP VREFN VDD VSS cdac_driver wp=0.75u wn=0.3u
XD0 D0 B0 VREFP VREFN VDD VSS cdac_driver wp=0.4u wn=0.15u

* Estimated wire loads
XCW_TOP TOP VSS cparasitic c=12f
XCW_B6 B6 VSS cparasitic c=8f
XCW_B5 B5 VSS cparasitic c=5f
XCW_B4 B4 VSS cparasitic c=3f
XCW_B3 B3 VSS cparasitic c=2f
XCW_B2 B2 VSS cparasitic c=1.5f
XCW_B1 B1 VSS cparasitic c=1f
XCW_B0 B0 VSS cparasitic c=1f
.ends cdac_half

.subckt cdac TOPP TOPN DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREFP VREFN VDD VSS
XP TOPP DP6 DP5 DP4 DP3 DP2 DP1 DP0 VREFP VREFN VDD VSS cdac_half
XN TOPN DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREFP VREFN VDD VSS cdac_half

* Reference decoupling, 40 pF. An MSB step draws about 64 fC, which sags the
* reference by under 2 mV, and the 10 ohm feed recovers it in 0.4 ns.
XCREF VREFP VREFN cap_cmim w=58u l=58u m=8
.ends cdac
