* comparator: decision time at small overdrive, reset time and energy per decision

* Lowest first-decision common mode of the sampler's slow_cold run, to be updated from its measurement
.param vcm=0.575
.param overdrive_mv=1

* Supplies: the comparator's own, so that its energy is read alone
VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}
VSS vss 0 0

* DAC top plates, 0.56 pF each, precharged through 20 kOhm so that they float during a decision
VSRCP srcp 0 {vcm + overdrive_mv*0.5e-3}
VSRCN srcn 0 {vcm - overdrive_mv*0.5e-3}
XRP srcp inp vss rhigh w=0.5u l=7.4u
XRN srcn inn vss rhigh w=0.5u l=7.4u
XCTOPP inp vss cap_cmim w=19.3u l=19.3u
XCTOPN inn vss cap_cmim w=19.3u l=19.3u

* CLKC from a logic output stage, driven by a 50 ohm source with 50 ps edges
VCLK clksrc 0 pulse({vdd} 0 2n 50p 50p 3n 20n)
RCLK clksrc clkin 50
XMDP clkc clkin vddl vddl sg13_lv_pmos w=4.48u l=0.13u ng=4
XMDN clkc clkin vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4

XDUT inp inn clkc outp outn vddc vss comparator

* Output loads: a logic input and the bridge's wire each
XCLP outp vss cparasitic c=2.5f
XCLN outn vss cparasitic c=2.5f
XCWP outp vss cparasitic c=2f
XCWN outn vss cparasitic c=2f

.control
save v(clkc) v(outp) v(outn) v(srcp) v(srcn) v(vddc) i(vddc)
tran 2p 8n

let vhalf = v(vddc)[0]/2
let inputs = v(srcp)[0] - v(srcn)[0]

* Sentinels, since a failed meas keeps the old value
let tclk = -1
let tdecide = -1
let tclkfall = -1
let treset = -1
meas tran tclk when v(clkc)=$&vhalf rise=1
meas tran tclkfall when v(clkc)=$&vhalf fall=1
meas tran wrongp max v(outp) from=1n to=$&tclkfall
meas tran wrongn max v(outn) from=1n to=$&tclkfall
meas tran idlep max v(outp) from=1n to=$&tclk
meas tran idlen max v(outn) from=1n to=$&tclk
if inputs > 0
  meas tran tdecide when v(outp)=$&vhalf rise=1 from=$&tclk
  meas tran treset when v(outp)=$&vhalf fall=1 from=$&tclkfall
  let wrong = wrongn
else
  meas tran tdecide when v(outn)=$&vhalf rise=1 from=$&tclk
  meas tran treset when v(outn)=$&vhalf fall=1 from=$&tclkfall
  let wrong = wrongp
end
meas tran charge integ i(vddc) from=1.5n to=7.5n

if idlep > vhalf or idlen > vhalf
  echo "Error: an output is high in reset"
else
  if tclk < 0 or tdecide < 0
    echo "Error: no output rose"
  else
    if wrong > vhalf
      echo "Error: the wrong output rose"
    else
      let decision_ns = (tdecide - tclk)*1e9
      print decision_ns
      if treset > 0
        let reset_ns = (treset - tclkfall)*1e9
        print reset_ns
      end
      let energy_fj = -charge*v(vddc)[0]*1e15
      print energy_fj
    end
  end
end
.endc

.end
