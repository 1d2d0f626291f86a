* startup: sampling cycles after a supply ramp until both channels hold their steady value

.param vrefp=1.0 vrefn=0

* The top plates float at DC, and the 55 mOhm series resistors of the DAC's units make the
* operating point singular. 10 GOhm from every node to ground is far below a held value's budget.
.option rshunt=1e10

* VDD and the references ramp from 0 over 100 ns with the clock running. Reset is released on
* the first falling CLK after the ramp, and the channels then sample alternately every 10 ns.
.param ramp=100n tclk=10n tedge=5n
.param release={ramp + tedge}
.param nsamples=10
.param vdiff=0.3
.csparam settled={ramp}
.csparam first_a={release + tclk}
.csparam period={2*tclk}
.csparam tclk={tclk}
.csparam nsamples={nsamples}
.csparam tstop={release + 2*nsamples*tclk + 5n}

VDD vdd 0 pwl(0 0 {ramp} {vdd})
VSS vss 0 0
VCLK clksrc 0 pulse({vdd} 0 {tedge-25p} 50p 50p {tclk/2-50p} {tclk})
RCLK clksrc clk 50
VRST rstsrc 0 pwl(0 0 {release-25p} 0 {release+25p} {vdd})
RRST rstsrc rst_n 50

* DC input of +0.3 V differential, so that a sample taken too early reads far from it
VINP inpsrc 0 {0.6 + vdiff/2}
VINN innsrc 0 {0.6 - vdiff/2}
RINP inpsrc vinp 50
RINN innsrc vinn 50

* References follow the supply up, and DAC bits are held at 0 V
VREFP refpsrc 0 pwl(0 0 {ramp} {vrefp})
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

.control
save v(topa_p) v(topa_n) v(topb_p) v(topb_n)
tran 200p $&tstop

* Held values 4 ns after each sampling edge. A samples on the first edge after release, B on the next.
let held_a = v(topa_p) - v(topa_n)
let held_b = v(topb_p) - v(topb_n)
let samples_a = vector(nsamples)
let samples_b = vector(nsamples)
let k = 0
while k < nsamples
  let read_a = first_a + k*period + 4n
  let read_b = read_a + tclk
  meas tran value_a find held_a at=$&read_a
  meas tran value_b find held_b at=$&read_b
  let samples_a[k] = value_a
  let samples_b[k] = value_b
  let k = k + 1
end

* Steady state from the last three samples of each channel. The first good sample is the one
* from which on every sample is within 0.5 LSB (2 mV) of it.
let steady_a = mean(samples_a[nsamples - 3, nsamples - 1])
let steady_b = mean(samples_b[nsamples - 3, nsamples - 1])
let good_a = nsamples
let good_b = nsamples
let k = nsamples - 1
while k >= 0
  if abs(samples_a[k] - steady_a) <= 2m and good_a = k + 1
    let good_a = k
  end
  if abs(samples_b[k] - steady_b) <= 2m and good_b = k + 1
    let good_b = k
  end
  let k = k - 1
end
if good_a > nsamples - 4 or good_b > nsamples - 4
  echo "Error: a channel did not settle within the run"
else
  let edge_a = first_a + good_a*period
  let edge_b = first_a + tclk + good_b*period
  let last_edge = edge_a
  if edge_b > edge_a
    let last_edge = edge_b
  end
  let cycles = (last_edge - settled)/tclk
  print cycles
end
.endc

.end
