* sfdr: sampled-value SFDR of both channels for a 49.2 MHz full-scale sine

.param vrefp=1.0 vrefn=0

* The top plates float at DC, and the 55 mOhm series resistors of the DAC's units make the
* operating point singular. 10 GOhm from every node to ground is far below a held value's budget.
.option rshunt=1e10

* reltol=1e-3 halves the CPU time. Its simulation error puts spurs near 78 dBc, against
* 93 dBc at 1e-4 in a 16-sample run, far above the 54 dBc row.
.option reltol=1e-3

* CLK falls at 5 ns + k*10 ns, reset is released on the first falling edge, and channel A
* samples at 15 ns + k*20 ns, channel B 10 ns later. Each record starts at its fourth sample.
.param tclk=10n tedge=5n
.param nsamples=64 ncycles=63
.param first={tedge + 7*tclk}
.param fin={ncycles/(nsamples*2*tclk)}
.csparam first={first}
.csparam period={2*tclk}
.csparam nsamples={nsamples}
.csparam tclk={tclk}
.csparam tstop={first + (nsamples - 1)*2*tclk + tclk + 5n}

* Supplies and clock
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clksrc 0 pulse({vdd} 0 {tedge-25p} 50p 50p {tclk/2-50p} {tclk})
RCLK clksrc clk 50
VRST rstsrc 0 pwl(0 0 {tedge-25p} 0 {tedge+25p} {vdd})
RRST rstsrc rst_n 50

* 0 dBFS input: 0.25 V amplitude each side, 1.0 V peak-to-peak differential
VINP inpsrc 0 sin(0.6 0.25 {fin})
VINN innsrc 0 sin(0.6 -0.25 {fin})
RINP inpsrc vinp 50
RINN innsrc vinn 50

* References and DAC bits
VREFP refpsrc 0 {vrefp}
VREFN refnsrc 0 {vrefn}
RREFP refpsrc vrefp 10
RREFN refnsrc vrefn 10
VBITS bits 0 0

.include $ROOT/cells/cdac.spice

XDUT vinp vinn clk rst_n topa_p topa_n topb_p topb_n phi_a phi_b vdd vss sampler

* The routed logic's pins and wires on the clock gate's outputs
.include $ROOT/cells/logic_loads.spice
XLOGICLOAD clk rst_n phi_a phi_b vss vss vss vss vss logic_loads
XDACA topa_p topa_n bits bits bits bits bits bits bits bits bits bits bits bits bits bits vrefp vrefn vdd vss cdac
XDACB topb_p topb_n bits bits bits bits bits bits bits bits bits bits bits bits bits bits vrefp vrefn vdd vss cdac

.control
save v(topa_p) v(topa_n) v(topb_p) v(topb_n)
tran 200p $&tstop

* Held values 4 ns after each sampling edge
let held_diff_a = v(topa_p) - v(topa_n)
let held_diff_b = v(topb_p) - v(topb_n)
let held_a = vector(nsamples)
let held_b = vector(nsamples)
let instants_a = vector(nsamples)
let instants_b = vector(nsamples)
let k = 0
while k < nsamples
  let read_a = first + k*period + 4n
  let read_b = read_a + tclk
  meas tran sample_a find held_diff_a at=$&read_a
  meas tran sample_b find held_diff_b at=$&read_b
  let held_a[k] = sample_a
  let held_b[k] = sample_b
  let instants_a[k] = read_a
  let instants_b[k] = read_b
  let k = k + 1
end

* One file a channel for the post script
setplot new
let instant = tran1.instants_a
let held = tran1.held_a
setscale instant
wrdata sfdr_held_a.txt held
let instant = tran1.instants_b
let held = tran1.held_b
setscale instant
wrdata sfdr_held_b.txt held
.endc

.end
