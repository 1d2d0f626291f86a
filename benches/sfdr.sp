* sfdr: sampled-value SFDR of channel A for a 49.2 MHz full-scale sine

* Channel A's held samples go to sfdr_held.txt for the post script. The deck prints
* first_cm_v, the lowest top-plate common mode 0.3 ns after a falling CLKS edge, and
* vmax_bsw_v, the largest voltage across any terminal pair of any bsw device, naming that
* pair. The main switches' gate to bulk is left out of it, since that is the recorded
* exception, and printed alone as vgb_switch_v.

.param vrefp=1.0 vrefn=0

* The top plates float at DC, and the 55 mOhm series resistors of the DAC's units make the
* operating point singular. 10 GOhm from every node to ground is far below a held value's budget.
.option rshunt=1e10

* reltol=1e-3 halves the CPU time. Its simulation error puts spurs near 78 dBc, against
* 93 dBc at 1e-4 in a 16-sample run, far above the 54 dBc row.
.option reltol=1e-3

* CLK falls at 5 ns + k*10 ns, reset is released on the first falling edge, and channel A
* samples at 15 ns + k*20 ns. The record starts at its fourth sample.
.param tclk=10n tedge=5n
.param nsamples=64 ncycles=63
.param first={tedge + 7*tclk}
.param fin={ncycles/(nsamples*2*tclk)}
.csparam first={first}
.csparam period={2*tclk}
.csparam nsamples={nsamples}
.csparam tstop={first + (nsamples - 1)*2*tclk + 5n}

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

XDUT vinp vinn clk rst_n topa_p topa_n topb_p topb_n phi_a phi_b vdd vss sampler
XDACA topa_p topa_n bits bits bits bits bits bits bits bits bits bits bits bits bits bits vrefp vrefn vdd vss cdac
XDACB topb_p topb_n bits bits bits bits bits bits bits bits bits bits bits bits bits bits vrefp vrefn vdd vss cdac

.control
save v(phi_a) v(phi_b) v(topa_n) v(topa_p) v(topb_n) v(topb_p) v(vdd) v(vinn) v(vinp) v(vss)
+ v(xdut.clks) v(xdut.xbswa.late1) v(xdut.xbswa.late2) v(xdut.xbswa.off) v(xdut.xbswa.off_late)
+ v(xdut.xbswa.on) v(xdut.xbswa.phi_n) v(xdut.xbswa.selmid) v(xdut.xbswa.xn.boost)
+ v(xdut.xbswa.xn.bottom) v(xdut.xbswa.xn.casc) v(xdut.xbswa.xn.gate) v(xdut.xbswa.xn.link)
+ v(xdut.xbswa.xp.boost) v(xdut.xbswa.xp.bottom) v(xdut.xbswa.xp.casc) v(xdut.xbswa.xp.gate)
+ v(xdut.xbswa.xp.link) v(xdut.xbswb.late1) v(xdut.xbswb.late2) v(xdut.xbswb.off)
+ v(xdut.xbswb.off_late) v(xdut.xbswb.on) v(xdut.xbswb.phi_n) v(xdut.xbswb.selmid)
+ v(xdut.xbswb.xn.boost) v(xdut.xbswb.xn.bottom) v(xdut.xbswb.xn.casc) v(xdut.xbswb.xn.gate)
+ v(xdut.xbswb.xn.link) v(xdut.xbswb.xp.boost) v(xdut.xbswb.xp.bottom) v(xdut.xbswb.xp.casc)
+ v(xdut.xbswb.xp.gate) v(xdut.xbswb.xp.link)
tran 200p $&tstop

* Held value 4 ns after each CLK edge, common mode 0.3 ns after the CLKS edge that follows it
let held_diff = v(topa_p) - v(topa_n)
let top_cm = (v(topa_p) + v(topa_n))/2
let vhalf = v(vdd)[0]/2
let held = vector(nsamples)
let instants = vector(nsamples)
let common = vector(nsamples)
let k = 0
while k < nsamples
  let edge = first + k*period
  let read = edge + 4n
  meas tran sample find held_diff at=$&read
  meas tran clks_fall when v(xdut.clks)=$&vhalf fall=1 from=$&edge
  let settle = clks_fall + 0.3n
  meas tran level find top_cm at=$&settle
  let held[k] = sample
  let instants[k] = read
  let common[k] = level
  let k = k + 1
end
let first_cm_v = vecmin(common)
print first_cm_v

* Terminal pairs of every bsw device
let gates = vector(4)
let gates[0] = vecmax(v(xdut.xbswa.xp.gate) - v(vss))
let gates[1] = vecmax(v(xdut.xbswa.xn.gate) - v(vss))
let gates[2] = vecmax(v(xdut.xbswb.xp.gate) - v(vss))
let gates[3] = vecmax(v(xdut.xbswb.xn.gate) - v(vss))
let vgb_switch_v = vecmax(gates)
print vgb_switch_v
let pairs = vector(146)
let pairs[0] = vecmax(abs(v(vdd) - v(xdut.clks)))
let pairs[1] = vecmax(abs(v(xdut.clks) - v(xdut.xbswa.off)))
let pairs[2] = vecmax(abs(v(vdd) - v(xdut.xbswa.off)))
let pairs[3] = vecmax(abs(v(phi_a) - v(vdd)))
let pairs[4] = vecmax(abs(v(phi_a) - v(xdut.xbswa.off)))
let pairs[5] = vecmax(abs(v(xdut.clks) - v(xdut.xbswa.selmid)))
let pairs[6] = vecmax(abs(v(xdut.xbswa.off) - v(xdut.xbswa.selmid)))
let pairs[7] = vecmax(abs(v(vss) - v(xdut.clks)))
let pairs[8] = vecmax(abs(v(vss) - v(xdut.xbswa.off)))
let pairs[9] = vecmax(abs(v(vss) - v(xdut.xbswa.selmid)))
let pairs[10] = vecmax(abs(v(phi_a) - v(vss)))
let pairs[11] = vecmax(abs(v(phi_a) - v(xdut.xbswa.selmid)))
let pairs[12] = vecmax(abs(v(xdut.xbswa.off) - v(xdut.xbswa.on)))
let pairs[13] = vecmax(abs(v(vdd) - v(xdut.xbswa.on)))
let pairs[14] = vecmax(abs(v(vss) - v(xdut.xbswa.on)))
let pairs[15] = vecmax(abs(v(xdut.xbswa.late1) - v(xdut.xbswa.on)))
let pairs[16] = vecmax(abs(v(vdd) - v(xdut.xbswa.late1)))
let pairs[17] = vecmax(abs(v(vss) - v(xdut.xbswa.late1)))
let pairs[18] = vecmax(abs(v(xdut.xbswa.late1) - v(xdut.xbswa.late2)))
let pairs[19] = vecmax(abs(v(vdd) - v(xdut.xbswa.late2)))
let pairs[20] = vecmax(abs(v(vss) - v(xdut.xbswa.late2)))
let pairs[21] = vecmax(abs(v(xdut.xbswa.late2) - v(xdut.xbswa.off_late)))
let pairs[22] = vecmax(abs(v(vdd) - v(xdut.xbswa.off_late)))
let pairs[23] = vecmax(abs(v(vss) - v(xdut.xbswa.off_late)))
let pairs[24] = vecmax(abs(v(phi_a) - v(xdut.xbswa.phi_n)))
let pairs[25] = vecmax(abs(v(vdd) - v(xdut.xbswa.phi_n)))
let pairs[26] = vecmax(abs(v(vss) - v(xdut.xbswa.phi_n)))
let pairs[27] = vecmax(abs(v(vinp) - v(xdut.xbswa.xp.gate)))
let pairs[28] = vecmax(abs(v(topa_p) - v(xdut.xbswa.xp.gate)))
let pairs[29] = vecmax(abs(v(topa_p) - v(vinp)))
let pairs[30] = vecmax(abs(v(topa_p) - v(vss)))
let pairs[31] = vecmax(abs(v(vinp) - v(vss)))
let pairs[32] = vecmax(abs(v(vdd) - v(xdut.xbswa.xp.gate)))
let pairs[33] = vecmax(abs(v(xdut.xbswa.xp.boost) - v(xdut.xbswa.xp.gate)))
let pairs[34] = vecmax(abs(v(vdd) - v(xdut.xbswa.xp.boost)))
let pairs[35] = vecmax(abs(v(xdut.xbswa.off_late) - v(xdut.xbswa.xp.bottom)))
let pairs[36] = vecmax(abs(v(vss) - v(xdut.xbswa.xp.bottom)))
let pairs[37] = vecmax(abs(v(xdut.xbswa.xp.boost) - v(xdut.xbswa.xp.link)))
let pairs[38] = vecmax(abs(v(xdut.xbswa.xp.gate) - v(xdut.xbswa.xp.link)))
let pairs[39] = vecmax(abs(v(xdut.xbswa.xp.bottom) - v(xdut.xbswa.xp.gate)))
let pairs[40] = vecmax(abs(v(vinp) - v(xdut.xbswa.xp.bottom)))
let pairs[41] = vecmax(abs(v(xdut.xbswa.on) - v(xdut.xbswa.xp.bottom)))
let pairs[42] = vecmax(abs(v(xdut.xbswa.on) - v(xdut.xbswa.xp.link)))
let pairs[43] = vecmax(abs(v(xdut.xbswa.xp.bottom) - v(xdut.xbswa.xp.link)))
let pairs[44] = vecmax(abs(v(vss) - v(xdut.xbswa.xp.link)))
let pairs[45] = vecmax(abs(v(vdd) - v(xdut.xbswa.xp.casc)))
let pairs[46] = vecmax(abs(v(xdut.xbswa.xp.casc) - v(xdut.xbswa.xp.gate)))
let pairs[47] = vecmax(abs(v(xdut.xbswa.off) - v(xdut.xbswa.xp.casc)))
let pairs[48] = vecmax(abs(v(vss) - v(xdut.xbswa.xp.casc)))
let pairs[49] = vecmax(abs(v(xdut.xbswa.phi_n) - v(xdut.xbswa.xp.casc)))
let pairs[50] = vecmax(abs(v(vinn) - v(xdut.xbswa.xn.gate)))
let pairs[51] = vecmax(abs(v(topa_n) - v(xdut.xbswa.xn.gate)))
let pairs[52] = vecmax(abs(v(topa_n) - v(vinn)))
let pairs[53] = vecmax(abs(v(topa_n) - v(vss)))
let pairs[54] = vecmax(abs(v(vinn) - v(vss)))
let pairs[55] = vecmax(abs(v(vdd) - v(xdut.xbswa.xn.gate)))
let pairs[56] = vecmax(abs(v(xdut.xbswa.xn.boost) - v(xdut.xbswa.xn.gate)))
let pairs[57] = vecmax(abs(v(vdd) - v(xdut.xbswa.xn.boost)))
let pairs[58] = vecmax(abs(v(xdut.xbswa.off_late) - v(xdut.xbswa.xn.bottom)))
let pairs[59] = vecmax(abs(v(vss) - v(xdut.xbswa.xn.bottom)))
let pairs[60] = vecmax(abs(v(xdut.xbswa.xn.boost) - v(xdut.xbswa.xn.link)))
let pairs[61] = vecmax(abs(v(xdut.xbswa.xn.gate) - v(xdut.xbswa.xn.link)))
let pairs[62] = vecmax(abs(v(xdut.xbswa.xn.bottom) - v(xdut.xbswa.xn.gate)))
let pairs[63] = vecmax(abs(v(vinn) - v(xdut.xbswa.xn.bottom)))
let pairs[64] = vecmax(abs(v(xdut.xbswa.on) - v(xdut.xbswa.xn.bottom)))
let pairs[65] = vecmax(abs(v(xdut.xbswa.on) - v(xdut.xbswa.xn.link)))
let pairs[66] = vecmax(abs(v(xdut.xbswa.xn.bottom) - v(xdut.xbswa.xn.link)))
let pairs[67] = vecmax(abs(v(vss) - v(xdut.xbswa.xn.link)))
let pairs[68] = vecmax(abs(v(vdd) - v(xdut.xbswa.xn.casc)))
let pairs[69] = vecmax(abs(v(xdut.xbswa.xn.casc) - v(xdut.xbswa.xn.gate)))
let pairs[70] = vecmax(abs(v(xdut.xbswa.off) - v(xdut.xbswa.xn.casc)))
let pairs[71] = vecmax(abs(v(vss) - v(xdut.xbswa.xn.casc)))
let pairs[72] = vecmax(abs(v(xdut.xbswa.phi_n) - v(xdut.xbswa.xn.casc)))
let pairs[73] = vecmax(abs(v(topa_p) - v(vinn)))
let pairs[74] = vecmax(abs(v(topa_n) - v(vinp)))
let pairs[75] = vecmax(abs(v(xdut.clks) - v(xdut.xbswb.off)))
let pairs[76] = vecmax(abs(v(vdd) - v(xdut.xbswb.off)))
let pairs[77] = vecmax(abs(v(phi_b) - v(vdd)))
let pairs[78] = vecmax(abs(v(phi_b) - v(xdut.xbswb.off)))
let pairs[79] = vecmax(abs(v(xdut.clks) - v(xdut.xbswb.selmid)))
let pairs[80] = vecmax(abs(v(xdut.xbswb.off) - v(xdut.xbswb.selmid)))
let pairs[81] = vecmax(abs(v(vss) - v(xdut.xbswb.off)))
let pairs[82] = vecmax(abs(v(vss) - v(xdut.xbswb.selmid)))
let pairs[83] = vecmax(abs(v(phi_b) - v(vss)))
let pairs[84] = vecmax(abs(v(phi_b) - v(xdut.xbswb.selmid)))
let pairs[85] = vecmax(abs(v(xdut.xbswb.off) - v(xdut.xbswb.on)))
let pairs[86] = vecmax(abs(v(vdd) - v(xdut.xbswb.on)))
let pairs[87] = vecmax(abs(v(vss) - v(xdut.xbswb.on)))
let pairs[88] = vecmax(abs(v(xdut.xbswb.late1) - v(xdut.xbswb.on)))
let pairs[89] = vecmax(abs(v(vdd) - v(xdut.xbswb.late1)))
let pairs[90] = vecmax(abs(v(vss) - v(xdut.xbswb.late1)))
let pairs[91] = vecmax(abs(v(xdut.xbswb.late1) - v(xdut.xbswb.late2)))
let pairs[92] = vecmax(abs(v(vdd) - v(xdut.xbswb.late2)))
let pairs[93] = vecmax(abs(v(vss) - v(xdut.xbswb.late2)))
let pairs[94] = vecmax(abs(v(xdut.xbswb.late2) - v(xdut.xbswb.off_late)))
let pairs[95] = vecmax(abs(v(vdd) - v(xdut.xbswb.off_late)))
let pairs[96] = vecmax(abs(v(vss) - v(xdut.xbswb.off_late)))
let pairs[97] = vecmax(abs(v(phi_b) - v(xdut.xbswb.phi_n)))
let pairs[98] = vecmax(abs(v(vdd) - v(xdut.xbswb.phi_n)))
let pairs[99] = vecmax(abs(v(vss) - v(xdut.xbswb.phi_n)))
let pairs[100] = vecmax(abs(v(vinp) - v(xdut.xbswb.xp.gate)))
let pairs[101] = vecmax(abs(v(topb_p) - v(xdut.xbswb.xp.gate)))
let pairs[102] = vecmax(abs(v(topb_p) - v(vinp)))
let pairs[103] = vecmax(abs(v(topb_p) - v(vss)))
let pairs[104] = vecmax(abs(v(vdd) - v(xdut.xbswb.xp.gate)))
let pairs[105] = vecmax(abs(v(xdut.xbswb.xp.boost) - v(xdut.xbswb.xp.gate)))
let pairs[106] = vecmax(abs(v(vdd) - v(xdut.xbswb.xp.boost)))
let pairs[107] = vecmax(abs(v(xdut.xbswb.off_late) - v(xdut.xbswb.xp.bottom)))
let pairs[108] = vecmax(abs(v(vss) - v(xdut.xbswb.xp.bottom)))
let pairs[109] = vecmax(abs(v(xdut.xbswb.xp.boost) - v(xdut.xbswb.xp.link)))
let pairs[110] = vecmax(abs(v(xdut.xbswb.xp.gate) - v(xdut.xbswb.xp.link)))
let pairs[111] = vecmax(abs(v(xdut.xbswb.xp.bottom) - v(xdut.xbswb.xp.gate)))
let pairs[112] = vecmax(abs(v(vinp) - v(xdut.xbswb.xp.bottom)))
let pairs[113] = vecmax(abs(v(xdut.xbswb.on) - v(xdut.xbswb.xp.bottom)))
let pairs[114] = vecmax(abs(v(xdut.xbswb.on) - v(xdut.xbswb.xp.link)))
let pairs[115] = vecmax(abs(v(xdut.xbswb.xp.bottom) - v(xdut.xbswb.xp.link)))
let pairs[116] = vecmax(abs(v(vss) - v(xdut.xbswb.xp.link)))
let pairs[117] = vecmax(abs(v(vdd) - v(xdut.xbswb.xp.casc)))
let pairs[118] = vecmax(abs(v(xdut.xbswb.xp.casc) - v(xdut.xbswb.xp.gate)))
let pairs[119] = vecmax(abs(v(xdut.xbswb.off) - v(xdut.xbswb.xp.casc)))
let pairs[120] = vecmax(abs(v(vss) - v(xdut.xbswb.xp.casc)))
let pairs[121] = vecmax(abs(v(xdut.xbswb.phi_n) - v(xdut.xbswb.xp.casc)))
let pairs[122] = vecmax(abs(v(vinn) - v(xdut.xbswb.xn.gate)))
let pairs[123] = vecmax(abs(v(topb_n) - v(xdut.xbswb.xn.gate)))
let pairs[124] = vecmax(abs(v(topb_n) - v(vinn)))
let pairs[125] = vecmax(abs(v(topb_n) - v(vss)))
let pairs[126] = vecmax(abs(v(vdd) - v(xdut.xbswb.xn.gate)))
let pairs[127] = vecmax(abs(v(xdut.xbswb.xn.boost) - v(xdut.xbswb.xn.gate)))
let pairs[128] = vecmax(abs(v(vdd) - v(xdut.xbswb.xn.boost)))
let pairs[129] = vecmax(abs(v(xdut.xbswb.off_late) - v(xdut.xbswb.xn.bottom)))
let pairs[130] = vecmax(abs(v(vss) - v(xdut.xbswb.xn.bottom)))
let pairs[131] = vecmax(abs(v(xdut.xbswb.xn.boost) - v(xdut.xbswb.xn.link)))
let pairs[132] = vecmax(abs(v(xdut.xbswb.xn.gate) - v(xdut.xbswb.xn.link)))
let pairs[133] = vecmax(abs(v(xdut.xbswb.xn.bottom) - v(xdut.xbswb.xn.gate)))
let pairs[134] = vecmax(abs(v(vinn) - v(xdut.xbswb.xn.bottom)))
let pairs[135] = vecmax(abs(v(xdut.xbswb.on) - v(xdut.xbswb.xn.bottom)))
let pairs[136] = vecmax(abs(v(xdut.xbswb.on) - v(xdut.xbswb.xn.link)))
let pairs[137] = vecmax(abs(v(xdut.xbswb.xn.bottom) - v(xdut.xbswb.xn.link)))
let pairs[138] = vecmax(abs(v(vss) - v(xdut.xbswb.xn.link)))
let pairs[139] = vecmax(abs(v(vdd) - v(xdut.xbswb.xn.casc)))
let pairs[140] = vecmax(abs(v(xdut.xbswb.xn.casc) - v(xdut.xbswb.xn.gate)))
let pairs[141] = vecmax(abs(v(xdut.xbswb.off) - v(xdut.xbswb.xn.casc)))
let pairs[142] = vecmax(abs(v(vss) - v(xdut.xbswb.xn.casc)))
let pairs[143] = vecmax(abs(v(xdut.xbswb.phi_n) - v(xdut.xbswb.xn.casc)))
let pairs[144] = vecmax(abs(v(topb_p) - v(vinn)))
let pairs[145] = vecmax(abs(v(topb_n) - v(vinp)))
let vmax_bsw_v = vecmax(pairs)
let largest = 0
while pairs[largest] < vmax_bsw_v
  let largest = largest + 1
end
let k = 0
foreach name
+ "xbswa.xmselp1 vgs"
+ "xbswa.xmselp1 vgd"
+ "xbswa.xmselp1 vds"
+ "xbswa.xmselphi vgs"
+ "xbswa.xmselphi vgd"
+ "xbswa.xmseln1 vgs"
+ "xbswa.xmseln1 vds"
+ "xbswa.xmseln1 vgb"
+ "xbswa.xmseln1 vdb"
+ "xbswa.xmseln1 vsb"
+ "xbswa.xmseln2 vgs"
+ "xbswa.xmseln2 vgd"
+ "xbswa.xmonp vgd"
+ "xbswa.xmonp vds"
+ "xbswa.xmonn vds"
+ "xbswa.xmlate1p vgd"
+ "xbswa.xmlate1p vds"
+ "xbswa.xmlate1n vds"
+ "xbswa.xmlate2p vgd"
+ "xbswa.xmlate2p vds"
+ "xbswa.xmlate2n vds"
+ "xbswa.xmlate3p vgd"
+ "xbswa.xmlate3p vds"
+ "xbswa.xmlate3n vds"
+ "xbswa.xmphp vgd"
+ "xbswa.xmphp vds"
+ "xbswa.xmphn vds"
+ "xbswa.xp.xms1 vgs"
+ "xbswa.xp.xms1 vgd"
+ "xbswa.xp.xms1 vds"
+ "xbswa.xp.xms1 vdb"
+ "xbswa.xp.xms1 vsb"
+ "xbswa.xp.xmchg vgs"
+ "xbswa.xp.xmchg vgd"
+ "xbswa.xp.xmchg vds"
+ "xbswa.xp.xmbot vgd"
+ "xbswa.xp.xmbot vds"
+ "xbswa.xp.xmtop vgs"
+ "xbswa.xp.xmtop vgd"
+ "xbswa.xp.xmin vgd"
+ "xbswa.xp.xmin vds"
+ "xbswa.xp.xmlnkn vgs"
+ "xbswa.xp.xmlnkn vgd"
+ "xbswa.xp.xmlnkn vds"
+ "xbswa.xp.xmlnkn vdb"
+ "xbswa.xp.xmcas1 vgs"
+ "xbswa.xp.xmcas1 vds"
+ "xbswa.xp.xmoff1 vgd"
+ "xbswa.xp.xmoff1 vds"
+ "xbswa.xp.xmhold vgd"
+ "xbswa.xn.xms1 vgs"
+ "xbswa.xn.xms1 vgd"
+ "xbswa.xn.xms1 vds"
+ "xbswa.xn.xms1 vdb"
+ "xbswa.xn.xms1 vsb"
+ "xbswa.xn.xmchg vgs"
+ "xbswa.xn.xmchg vgd"
+ "xbswa.xn.xmchg vds"
+ "xbswa.xn.xmbot vgd"
+ "xbswa.xn.xmbot vds"
+ "xbswa.xn.xmtop vgs"
+ "xbswa.xn.xmtop vgd"
+ "xbswa.xn.xmin vgd"
+ "xbswa.xn.xmin vds"
+ "xbswa.xn.xmlnkn vgs"
+ "xbswa.xn.xmlnkn vgd"
+ "xbswa.xn.xmlnkn vds"
+ "xbswa.xn.xmlnkn vdb"
+ "xbswa.xn.xmcas1 vgs"
+ "xbswa.xn.xmcas1 vds"
+ "xbswa.xn.xmoff1 vgd"
+ "xbswa.xn.xmoff1 vds"
+ "xbswa.xn.xmhold vgd"
+ "xbswa.xmdp vds"
+ "xbswa.xmdn vds"
+ "xbswb.xmselp1 vgd"
+ "xbswb.xmselp1 vds"
+ "xbswb.xmselphi vgs"
+ "xbswb.xmselphi vgd"
+ "xbswb.xmseln1 vgs"
+ "xbswb.xmseln1 vds"
+ "xbswb.xmseln1 vdb"
+ "xbswb.xmseln1 vsb"
+ "xbswb.xmseln2 vgs"
+ "xbswb.xmseln2 vgd"
+ "xbswb.xmonp vgd"
+ "xbswb.xmonp vds"
+ "xbswb.xmonn vds"
+ "xbswb.xmlate1p vgd"
+ "xbswb.xmlate1p vds"
+ "xbswb.xmlate1n vds"
+ "xbswb.xmlate2p vgd"
+ "xbswb.xmlate2p vds"
+ "xbswb.xmlate2n vds"
+ "xbswb.xmlate3p vgd"
+ "xbswb.xmlate3p vds"
+ "xbswb.xmlate3n vds"
+ "xbswb.xmphp vgd"
+ "xbswb.xmphp vds"
+ "xbswb.xmphn vds"
+ "xbswb.xp.xms1 vgs"
+ "xbswb.xp.xms1 vgd"
+ "xbswb.xp.xms1 vds"
+ "xbswb.xp.xms1 vdb"
+ "xbswb.xp.xmchg vgs"
+ "xbswb.xp.xmchg vgd"
+ "xbswb.xp.xmchg vds"
+ "xbswb.xp.xmbot vgd"
+ "xbswb.xp.xmbot vds"
+ "xbswb.xp.xmtop vgs"
+ "xbswb.xp.xmtop vgd"
+ "xbswb.xp.xmin vgd"
+ "xbswb.xp.xmin vds"
+ "xbswb.xp.xmlnkn vgs"
+ "xbswb.xp.xmlnkn vgd"
+ "xbswb.xp.xmlnkn vds"
+ "xbswb.xp.xmlnkn vdb"
+ "xbswb.xp.xmcas1 vgs"
+ "xbswb.xp.xmcas1 vds"
+ "xbswb.xp.xmoff1 vgd"
+ "xbswb.xp.xmoff1 vds"
+ "xbswb.xp.xmhold vgd"
+ "xbswb.xn.xms1 vgs"
+ "xbswb.xn.xms1 vgd"
+ "xbswb.xn.xms1 vds"
+ "xbswb.xn.xms1 vdb"
+ "xbswb.xn.xmchg vgs"
+ "xbswb.xn.xmchg vgd"
+ "xbswb.xn.xmchg vds"
+ "xbswb.xn.xmbot vgd"
+ "xbswb.xn.xmbot vds"
+ "xbswb.xn.xmtop vgs"
+ "xbswb.xn.xmtop vgd"
+ "xbswb.xn.xmin vgd"
+ "xbswb.xn.xmin vds"
+ "xbswb.xn.xmlnkn vgs"
+ "xbswb.xn.xmlnkn vgd"
+ "xbswb.xn.xmlnkn vds"
+ "xbswb.xn.xmlnkn vdb"
+ "xbswb.xn.xmcas1 vgs"
+ "xbswb.xn.xmcas1 vds"
+ "xbswb.xn.xmoff1 vgd"
+ "xbswb.xn.xmoff1 vds"
+ "xbswb.xn.xmhold vgd"
+ "xbswb.xmdp vds"
+ "xbswb.xmdn vds"
  if k = largest
    echo "largest pair: $name"
  end
  let k = k + 1
end
print vmax_bsw_v

setplot new
let instant = tran1.instants
let held = tran1.held
setscale instant
wrdata sfdr_held.txt held
.endc

.end
