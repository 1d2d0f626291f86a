* comparator: decision time at small overdrive, reset time and energy per decision

* At or under the sampler's first-decision common mode at slow_cold (first_cm_v of the stress bench, 0.564 V on the extracted sampler)
.param vcm=0.557
.param overdrive_mv=1

* CLKC high and low times. The low time is the loop's reset and DAC settling window. The high
* time lets a decision of up to about 2.2 ns at slow_cold be measured rather than lost.
.param thigh=2.4n
.param tlow=0.3n

* Supplies: the comparator's own, so that its energy is read alone
VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}
VSS vss 0 0

* DAC top plates, 0.56 pF each: half to ground, half to a bottom plate that the bench steps.
* The bias resistors only set the operating point, so the top plates float as in the converter.
VSRCP srcp 0 {vcm + overdrive_mv*0.5e-3}
VSRCN srcn 0 {vcm - overdrive_mv*0.5e-3}
RBIASP srcp inp 10meg
RBIASN srcn inn 10meg
XCFIXP inp vss cap_cmim w=13.65u l=13.65u
XCFIXN inn vss cap_cmim w=13.65u l=13.65u
XCDACP inp botp cap_cmim w=13.65u l=13.65u
XCDACN inn botn cap_cmim w=13.65u l=13.65u

* Bottom-plate step as CLKC falls after the first decision, from a driver of about 100 ohm.
* It reverses the input, so the second decision comes right after the opposite one.
* The step is the overdrive over the DAC's share of the top plate (0.28 of 0.585 pF with the comparator).
.param tstep={2n + thigh}
.param bstep={overdrive_mv*1e-3*0.585/0.28}
VBOTP botsp 0 pwl(0 0 {tstep} 0 {tstep + 50p} {-bstep})
VBOTN botsn 0 pwl(0 0 {tstep} 0 {tstep + 50p} {bstep})
RBOTP botsp botp 100
RBOTN botsn botn 100

* CLKC from the logic's own gate, the kit's nor3_2 (loop_clkc of the SAR channel). Its A and B
* inputs, the comparator outputs, are held low as between decisions, and C, the settling
* delay's NAND, is driven through 50 ohm with 50 ps edges.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
VCLK clksrc 0 pulse({vdd} 0 2n 50p 50p {thigh - 50p} {thigh + tlow})
RCLK clksrc gatein 50
XGATE clkc vss vss gatein vddl vss sg13g2_nor3_2

* Wire from the gate to the port, the routed logic's longer CLKC. The top-level run to the
* comparator is not drawn yet and is left out, as on the outputs.
.include $ROOT/cells/logic_loads.spice
XCWIRE clkc vss clkc_wire

* The comparator's clock pin through an ammeter, for the load that it puts on the logic
VCLKC clkc clkc_pin 0
XDUT inp inn clkc_pin outp outn vddc vss comparator

* Output loads: the routed logic's pins and wires on the heavier channel
XLOAD outp outn vss comparator_load

.control
save v(gatein) v(clkc) v(outp) v(outn) v(inp) v(inn) v(vddc) i(vddc) i(vclkc)
tran 2p 7.4n

let vhalf = v(vddc)[0]/2
let vlow = v(vddc)[0]/10

* Sentinels, since a failed meas keeps the old value
let tclk1 = -1
let tclk2 = -1
let tfall1 = -1
let tfall2 = -1
let tgate1 = -1
let tgate2 = -1
let tgatefall1 = -1
let tdecide1 = -1
let tdecide2 = -1
let treset = -1
let tquiet = -1
meas tran tclk1 when v(clkc)=$&vhalf rise=1
meas tran tclk2 when v(clkc)=$&vhalf rise=2
meas tran tfall1 when v(clkc)=$&vhalf fall=1
meas tran tfall2 when v(clkc)=$&vhalf fall=2
meas tran tgate1 when v(gatein)=$&vhalf fall=1
meas tran tgate2 when v(gatein)=$&vhalf fall=2
meas tran tgatefall1 when v(gatein)=$&vhalf rise=1 from=$&tgate1
if tclk1 < 0 or tclk2 < 0 or tfall1 < 0 or tfall2 < 0
  echo "Error: CLKC made fewer than two pulses"
  quit 1
end
if tgate1 < 0 or tgate2 < 0 or tgatefall1 < 0 or tgate1 > tclk1 or tgate2 > tclk2 or tgatefall1 > tfall1
  echo "Error: the gate's input edges were not found ahead of CLKC's"
  quit 1
end

* Input common mode before the first edge, input at each rising edge, and outputs in reset.
* An output counts as low under a tenth of VDD, and must be low for the last 50 ps before CLKC
* rises, so that the check does not pass on an output still falling.
meas tran inp0 find v(inp) at=1n
meas tran inn0 find v(inn) at=1n
meas tran inp1 find v(inp) at=$&tclk1
meas tran inn1 find v(inn) at=$&tclk1
meas tran inp2 find v(inp) at=$&tclk2
meas tran inn2 find v(inn) at=$&tclk2
meas tran idlep max v(outp) from=1n to=$&tclk1
meas tran idlen max v(outn) from=1n to=$&tclk1
let tready = tclk2 - 50e-12
meas tran resetp max v(outp) from=$&tready to=$&tclk2
meas tran resetn max v(outn) from=$&tready to=$&tclk2
if idlep > vlow or idlen > vlow or resetp > vlow or resetn > vlow
  echo "Error: an output is high while CLKC is low"
  quit 1
end

* First decision: the output on the higher input's side must rise, the other must stay low
meas tran highp1 max v(outp) from=$&tclk1 to=$&tfall1
meas tran highn1 max v(outn) from=$&tclk1 to=$&tfall1
if inp1 > inn1
  meas tran tdecide1 when v(outp)=$&vhalf rise=1 from=$&tclk1
  meas tran treset when v(outp)=$&vhalf fall=1 from=$&tfall1
  meas tran tquiet when v(outp)=$&vlow fall=1 from=$&tfall1
  let wrong1 = highn1
else
  meas tran tdecide1 when v(outn)=$&vhalf rise=1 from=$&tclk1
  meas tran treset when v(outn)=$&vhalf fall=1 from=$&tfall1
  meas tran tquiet when v(outn)=$&vlow fall=1 from=$&tfall1
  let wrong1 = highp1
end

* Second decision, with the input reversed
meas tran highp2 max v(outp) from=$&tclk2 to=$&tfall2
meas tran highn2 max v(outn) from=$&tclk2 to=$&tfall2
if inp2 > inn2
  meas tran tdecide2 when v(outp)=$&vhalf rise=1 from=$&tclk2
  let wrong2 = highn2
else
  meas tran tdecide2 when v(outn)=$&vhalf rise=1 from=$&tclk2
  let wrong2 = highp2
end

if (inp1 - inn1)*(inp2 - inn2) > 0
  echo "Error: the input did not reverse between the decisions"
  quit 1
end
if wrong1 > vlow or wrong2 > vlow
  echo "Error: the wrong output rose"
  quit 1
end
if tdecide1 < 0 or tdecide1 > tfall1 or tdecide2 < 0 or tdecide2 > tfall2
  echo "Error: no output rose"
  quit 1
end
if treset < 0 or tquiet < treset or tquiet > tclk2
  echo "Error: the outputs did not reset"
  quit 1
end

* Figures. decision_ns and reset_ns start at CLKC's crossing at the comparator's pin, as the
* comparator_delay row defines it. gate_decision_ns and gate_reset_ns start at the gate's input
* edge, which is what the loop sees. Energy is taken from the comparator's supply over the first
* cycle, and the clock pin's load from the charge of its first rising edge over that edge's swing.
let tstart = tclk1 - 50e-12
let tend = tclk2 - 50e-12
meas tran charge integ i(vddc) from=$&tstart to=$&tend
let tedge = tgate1 - 50e-12
let vtop = 0.98*v(vddc)[0]
let tsettled = -1
meas tran tsettled when v(clkc)=$&vtop rise=1 from=$&tedge
if tsettled < 0 or tsettled > tfall1
  echo "Error: CLKC did not reach 98 % of VDD"
  quit 1
end
meas tran clkc_charge integ i(vclkc) from=$&tedge to=$&tsettled
meas tran clkc_start find v(clkc) at=$&tedge
meas tran clkc_end find v(clkc) at=$&tsettled
let decision_ns = (tdecide1 - tclk1)*1e9
print decision_ns
let decision_ns = (tdecide2 - tclk2)*1e9
print decision_ns
let gate_decision_ns = (tdecide1 - tgate1)*1e9
print gate_decision_ns
let gate_decision_ns = (tdecide2 - tgate2)*1e9
print gate_decision_ns
let reset_ns = (treset - tfall1)*1e9
print reset_ns
let gate_reset_ns = (treset - tgatefall1)*1e9
print gate_reset_ns
let low_margin_ns = (tclk2 - tquiet)*1e9
print low_margin_ns
let energy_fj = -charge*v(vddc)[0]*1e15
print energy_fj
let clkc_load_ff = clkc_charge/(clkc_end - clkc_start)*1e15
print clkc_load_ff
let vcm_v = (inp0 + inn0)/2
print vcm_v
.endc

.end
