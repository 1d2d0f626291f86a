* comparator_offset: input-referred offset at the first-decision common mode

* At or under the sampler's first-decision common mode at slow_cold (first_cm_v of the stress bench, 0.564 V on the extracted sampler)
.param vcm=0.557

* Differential input, moved by the search below
.param vdiff=0

* One LSB of the converter, 1.0 V / 256 differential
.param lsb=3.90625m
.csparam lsb={lsb}

VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}
VSS vss 0 0

* DAC top plates, 0.56 pF each, half to ground and half to a bottom plate held by its driver.
* The bias resistors only set the operating point, so the top plates float during the decision
* and take the comparator's kickback as in the converter.
VSRCP srcp 0 {vcm + vdiff/2}
VSRCN srcn 0 {vcm - vdiff/2}
RBIASP srcp inp 10meg
RBIASN srcn inn 10meg
XCFIXP inp vss cap_cmim w=13.65u l=13.65u
XCFIXN inn vss cap_cmim w=13.65u l=13.65u
XCDACP inp botp cap_cmim w=13.65u l=13.65u
XCDACN inn botn cap_cmim w=13.65u l=13.65u
RBOTP botp vss 100
RBOTN botn vss 100

* One CLKC pulse from the logic's own gate, the kit's nor3_2 (loop_clkc of the SAR channel),
* with A and B held low and C driven through 50 ohm with 50 ps edges. The 3 ns high time lets
* an overdrive of 0.01 LSB decide at slow_cold.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
VCLK clksrc 0 pulse({vdd} 0 0.5n 50p 50p 3n 10n)
RCLK clksrc gatein 50
XGATE clkc vss vss gatein vddl vss sg13g2_nor3_2

* Wire from the gate to the port, as in the comparator bench
.include $ROOT/cells/logic_loads.spice
XCWIRE clkc vss clkc_wire

XDUT inp inn clkc outp outn vddc vss comparator

* Output loads: the routed logic's pins and wires on the heavier channel
XLOAD outp outn vss comparator_load

.control
save v(outp) v(outn) v(inp) v(inn) v(vddc)

* Bisection over +-32 LSB in 11 steps, to 0.03 LSB. The bounds live in the constant plot,
* because each transient makes a new current plot. They sit 0.01 LSB off centre so that no
* step lands on exactly zero input, where a comparator without mismatch stays metastable.
setplot const
let lower = -32.01*lsb
let upper = 31.99*lsb
let step = 0
let vcm_applied = 0
while step < 11
  let middle = (lower + upper)/2
  alterparam vdiff = $&middle
  reset
  tran 5p 3.6n
  let vhalf = v(vddc)[0]/2
  meas tran final_p find v(outp) at=3.5n
  meas tran final_n find v(outn) at=3.5n
  meas tran start_p find v(inp) at=0.4n
  meas tran start_n find v(inn) at=0.4n
  if final_p > vhalf and final_n < vhalf
    let const.upper = const.middle
  else
    if final_n > vhalf and final_p < vhalf
      let const.lower = const.middle
    else
      echo "Error: no single output rose by the end of CLKC's high phase"
      quit 1
    end
  end
  let const.vcm_applied = (start_p + start_n)/2
  let const.step = const.step + 1
  setplot const
end

if lower <= -32.01*lsb or upper >= 31.99*lsb
  echo "Error: the offset lies outside the search range of 32 LSB"
  quit 1
end
let offset_lsb = (lower + upper)/2/lsb
print offset_lsb
let vcm_v = vcm_applied
print vcm_v
.endc

.end
