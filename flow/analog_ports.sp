* Input charge of the DAC bits and CLKC, and the comparator's output edges into the routed load

* flow/analog_ports.py puts the corner's models, .temp, vdd, vrefp, vrefn, slew_low and
* slew_high (the Liberty's slew thresholds) ahead of this deck, and the cells after it.
.csparam vdd={vdd}
.csparam slew_low={slew_low}
.csparam slew_high={slew_high}

VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}

* DAC with its top plates held at the input common mode
VTOP top 0 0.6
XDAC top top dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vrefp vrefn vdd 0 cdac

* Each bit rises 100 ps long at 1 ns + 2 ns * k in the order DP6 to DP0, DN6 to DN0, and falls
* 1 ns later, so that every other input holds still while one is read
VDP6 dp6 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)
VDP5 dp5 0 pwl(0 0 3n 0 3.1n {vdd} 4n {vdd} 4.1n 0)
VDP4 dp4 0 pwl(0 0 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0)
VDP3 dp3 0 pwl(0 0 7n 0 7.1n {vdd} 8n {vdd} 8.1n 0)
VDP2 dp2 0 pwl(0 0 9n 0 9.1n {vdd} 10n {vdd} 10.1n 0)
VDP1 dp1 0 pwl(0 0 11n 0 11.1n {vdd} 12n {vdd} 12.1n 0)
VDP0 dp0 0 pwl(0 0 13n 0 13.1n {vdd} 14n {vdd} 14.1n 0)
VDN6 dn6 0 pwl(0 0 15n 0 15.1n {vdd} 16n {vdd} 16.1n 0)
VDN5 dn5 0 pwl(0 0 17n 0 17.1n {vdd} 18n {vdd} 18.1n 0)
VDN4 dn4 0 pwl(0 0 19n 0 19.1n {vdd} 20n {vdd} 20.1n 0)
VDN3 dn3 0 pwl(0 0 21n 0 21.1n {vdd} 22n {vdd} 22.1n 0)
VDN2 dn2 0 pwl(0 0 23n 0 23.1n {vdd} 24n {vdd} 24.1n 0)
VDN1 dn1 0 pwl(0 0 25n 0 25.1n {vdd} 26n {vdd} 26.1n 0)
VDN0 dn0 0 pwl(0 0 27n 0 27.1n {vdd} 28n {vdd} 28.1n 0)

* Comparator on top plates of 0.56 pF a side, 2 mV apart, with the routed logic on its outputs.
* CLKC rises at 1, 5 and 9 ns and falls 2 ns after each rise. The input is reversed for the
* second cycle, so OUTN decides in it and OUTP in the third.
VSRCP srcp 0 pwl(0 0.601 4n 0.601 4.1n 0.599 8n 0.599 8.1n 0.601)
VSRCN srcn 0 pwl(0 0.599 4n 0.599 4.1n 0.601 8n 0.601 8.1n 0.599)
RBIASP srcp inp 100
RBIASN srcn inn 100
XCTOPP inp 0 cap_cmim w=19.3u l=19.3u
XCTOPN inn 0 cap_cmim w=19.3u l=19.3u
VCLKC clkc 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0
+ 9n 0 9.1n {vdd} 11n {vdd} 11.1n 0)
XCMP inp inn clkc outp outn vdd 0 comparator
XLOAD outp outn 0 comparator_load

.control
save i(vdp6) i(vdp5) i(vdp4) i(vdp3) i(vdp2) i(vdp1) i(vdp0)
+ i(vdn6) i(vdn5) i(vdn4) i(vdn3) i(vdn2) i(vdn1) i(vdn0) i(vclkc) v(outp) v(outn) v(clkc) v(xcmp.clkcore)
tran 2p 30n

* Charge into each input over its rising and falling edge, each window 1 ns long
let k = 0
foreach input dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0
  let rise_from = 0.95e-9 + 2e-9 * k
  let rise_to = rise_from + 1e-9
  let fall_to = rise_to + 1e-9
  meas tran charge_rise integ i(v$input) from=$&rise_from to=$&rise_to
  meas tran charge_fall integ i(v$input) from=$&rise_to to=$&fall_to
  echo "charge $input $&charge_rise $&charge_fall"
  let k = k + 1
end
meas tran charge_rise integ i(vclkc) from=4.95e-9 to=6.95e-9
meas tran charge_fall integ i(vclkc) from=6.95e-9 to=8.95e-9
echo "charge clkc $&charge_rise $&charge_fall"

* Output edges by the Liberty's thresholds, OUTN's in the second cycle and OUTP's in the
* third. Sentinels, since a failed meas keeps its old value.
let low = slew_low * vdd
let high = slew_high * vdd
let rise_at = 5e-9
foreach output outn outp
  let fall_at = rise_at + 2e-9
  let rise_low = -1
  let rise_high = -1
  let fall_high = -1
  let fall_low = -1
  meas tran rise_low when v($output)=$&low rise=1 from=$&rise_at
  meas tran rise_high when v($output)=$&high rise=1 from=$&rise_at
  meas tran fall_high when v($output)=$&high fall=1 from=$&fall_at
  meas tran fall_low when v($output)=$&low fall=1 from=$&fall_at
  echo "edge $output $&rise_low $&rise_high $&fall_high $&fall_low"
  let rise_at = rise_at + 4e-9
end

* Half-VDD times of the clock's way into the core and of the outputs' reset, in the same cycles:
* CLKC rising at the pin, the core clock rising, CLKC falling at the pin, the output falling
let half = vdd/2
let rise_at = 5e-9
foreach output outn outp
  let fall_at = rise_at + 2e-9
  let pin_rise = -1
  let core_rise = -1
  let pin_fall = -1
  let output_fall = -1
  meas tran pin_rise when v(clkc)=$&half rise=1 from=$&rise_at
  meas tran core_rise when v(xcmp.clkcore)=$&half rise=1 from=$&rise_at
  meas tran pin_fall when v(clkc)=$&half fall=1 from=$&fall_at
  meas tran output_fall when v($output)=$&half fall=1 from=$&fall_at
  echo "clock $output $&pin_rise $&core_rise $&pin_fall $&output_fall"
  let rise_at = rise_at + 4e-9
end
.endc
.end
