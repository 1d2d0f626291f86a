* skew: sampling instants of both channels from rising and falling ramps

.param vrefp=1.0 vrefn=0

* The top plates float at DC, and the 55 mOhm series resistors of the DAC's units make the
* operating point singular. 10 GOhm to ground at every node is far below a held value's budget.
.option rshunt=1e10

* CLK falls at 5 ns + k*10 ns, and reset is released on the first falling edge
.param tclk=10n tedge=5n
.param e1={tedge+tclk} e2={tedge+2*tclk} e3={tedge+3*tclk} e4={tedge+4*tclk}

* Ramps of 1 mV/ps differential at the source (0.5 mV/ps each side), linear for 400 ps either
* side of their crossing at 0.6 V. They cross lead after each CLK edge, near the typical
* sampling instant, so that every held value lies close to the crossing level.
.param slope=1e9 lead=188p half=400p span={slope*half/2} move=2n
.param cm=0.6
.param r1={e1+lead} r2={e2+lead} r3={e3+lead} r4={e4+lead}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clksrc 0 pulse({vdd} 0 {tedge-25p} 50p 50p {tclk/2-50p} {tclk})
RCLK clksrc clk 50
VRST rstsrc 0 pwl(0 0 {tedge-25p} 0 {tedge+25p} {vdd})
RRST rstsrc rst_n 50

* Rising ramps at r1 (A) and r2 (B), falling ones at r3 (A) and r4 (B), and 0.6 V again at each read
VINP inpsrc 0 pwl(0 {cm}
+ {r1-half-move} {cm} {r1-half} {cm-span} {r1+half} {cm+span} {r1+half+100p} {cm+span} {r1+half+1.1n} {cm}
+ {r2-half-move} {cm} {r2-half} {cm-span} {r2+half} {cm+span} {r2+half+100p} {cm+span} {r2+half+1.1n} {cm}
+ {r3-half-move} {cm} {r3-half} {cm+span} {r3+half} {cm-span} {r3+half+100p} {cm-span} {r3+half+1.1n} {cm}
+ {r4-half-move} {cm} {r4-half} {cm+span} {r4+half} {cm-span} {r4+half+100p} {cm-span} {r4+half+1.1n} {cm})
VINN innsrc 0 pwl(0 {cm}
+ {r1-half-move} {cm} {r1-half} {cm+span} {r1+half} {cm-span} {r1+half+100p} {cm-span} {r1+half+1.1n} {cm}
+ {r2-half-move} {cm} {r2-half} {cm+span} {r2+half} {cm-span} {r2+half+100p} {cm-span} {r2+half+1.1n} {cm}
+ {r3-half-move} {cm} {r3-half} {cm-span} {r3+half} {cm+span} {r3+half+100p} {cm+span} {r3+half+1.1n} {cm}
+ {r4-half-move} {cm} {r4-half} {cm-span} {r4+half} {cm+span} {r4+half+100p} {cm+span} {r4+half+1.1n} {cm})
RINP inpsrc vinp 50
RINN innsrc vinn 50

VREFP refpsrc 0 {vrefp}
VREFN refnsrc 0 {vrefn}
RREFP refpsrc vrefp 10
RREFN refnsrc vrefn 10
VBITS bits 0 0

XDUT vinp vinn clk rst_n topa_p topa_n topb_p topb_n phi_a phi_b vdd vss sampler

* The routed logic's pins and wires on the clock gate's outputs
.include $ROOT/cells/logic_loads.spice
XLOGICLOAD clk rst_n phi_a phi_b vss vss vss vss vss logic_loads
XDACA topa_p topa_n bits bits bits bits bits bits bits bits bits bits bits bits bits bits vrefp vrefn vdd vss cdac
XDACB topb_p topb_n bits bits bits bits bits bits bits bits bits bits bits bits bits bits vrefp vrefn vdd vss cdac

.csparam read1={e1+4n}
.csparam read2={e2+4n}
.csparam read3={e3+4n}
.csparam read4={e4+4n}
.csparam lead={lead}
.csparam slope={slope}

.control
save v(topa_p) v(topa_n) v(topb_p) v(topb_n)
tran 100p 50n

* Held values while each channel holds, with the input back at 0.6 V
let held_a = v(topa_p) - v(topa_n)
let held_b = v(topb_p) - v(topb_n)
meas tran a_rise find held_a at=read1
meas tran b_rise find held_b at=read2
meas tran a_fall find held_a at=read3
meas tran b_fall find held_b at=read4

* One row per sample: crossing after the CLK edge (s), held value (V), source slope (V/s)
setplot new
let crossing = vector(4)
let held = vector(4)
let slope_v_per_s = vector(4)
let held[0] = tran1.a_rise
let held[1] = tran1.b_rise
let held[2] = tran1.a_fall
let held[3] = tran1.b_fall
let crossing = crossing*0 + tran1.lead
let slope_v_per_s = slope_v_per_s*0 + tran1.slope
setscale crossing
wrdata skew_held.txt held slope_v_per_s
.endc

.end
