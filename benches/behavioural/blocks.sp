* =============================================================================
* blocks.sp: behavioural stand-ins for every AZUQ leaf block
* =============================================================================
* Used only to close the loop before the transistor blocks exist. Same names
* and ports as blocks/NAME.sp. Logic levels read against vdd/2.

.param lsb_x8=0.55p slope=25

* -----------------------------------------------------------------------------
* Clock path
* -----------------------------------------------------------------------------

.subckt receiver in out vdd vss
bout drive vss v = v(vdd,vss) * 0.5 * (1 - tanh(slope * (v(in,vss) - v(vdd,vss) / 2)))
rout drive out 1k
cout out vss 4f
.ends receiver

.subckt balun in outp outn vbn vdd vss
bp drivep vss v = v(vdd,vss) * 0.5 * (1 + tanh(slope * (v(in,vss) - v(vdd,vss) / 2)))
bn driven vss v = v(vdd,vss) * 0.5 * (1 - tanh(slope * (v(in,vss) - v(vdd,vss) / 2)))
rp drivep outp 1k
rn driven outn 1k
cp outp vss 4f
cn outn vss 4f
.ends balun

* Starved node per side: fast reset while the input is low, a constant
* discharge while it is high whose time to vdd/2 grows by one LSB per unit.
.subckt adjuster inp inn d0 d1 d2 d3 d4 d5 d6 r0 r1 ckp ckn vbn vbp vdd vss
.param cnode=10f t0=12p
bunits units vss v = u(v(d0)-0.35) + 2*u(v(d1)-0.35) + 4*u(v(d2)-0.35) + 8*u(v(d3)-0.35)
+ + 16*u(v(d4)-0.35) + 32*u(v(d5)-0.35)
blsb lsb vss v = lsb_x8 * 8 / (1 + u(v(r0)-0.35) + 2*u(v(r1)-0.35) + 4*u(v(r0)-0.35)*u(v(r1)-0.35))
bside side vss v = u(v(d6)-0.35)
bnp vss xp i = u(v(inp)-0.35) ? -cnode * 0.35 / (t0 + (1 - v(side)) * v(units) * v(lsb)) * tanh(v(xp) / 0.02)
+ : (v(vdd) - v(xp)) / 500
bnn vss xn i = u(v(inn)-0.35) ? -cnode * 0.35 / (t0 + v(side) * v(units) * v(lsb)) * tanh(v(xn) / 0.02)
+ : (v(vdd) - v(xn)) / 500
cxp xp vss {cnode}
cxn xn vss {cnode}
bckp ckpd vss v = v(vdd,vss) * 0.5 * (1 - tanh(slope * (v(xp,vss) - v(vdd,vss) / 2)))
bckn ckdn vss v = v(vdd,vss) * 0.5 * (1 - tanh(slope * (v(xn,vss) - v(vdd,vss) / 2)))
rckp ckpd ckp 500
rckn ckdn ckn 500
cckp ckp vss 4f
cckn ckn vss 4f
.ends adjuster

* Two latches: each follows its input while its clock is high, else holds.
.subckt divider ckp ckn ip in qp qn vbp vdd vss
.param amp=0.2 gain=3e-4 vcm=0.45
bmaster vss master i = u(v(ckp)-0.35) * gain * (amp * tanh((0.001 - v(slave)) / 0.03) - v(master))
bslave vss slave i = u(v(ckn)-0.35) * gain * (amp * tanh(v(master) / 0.03) - v(slave))
cmaster master vss 1f
cslave slave vss 1f
bip ip vss v = vcm + v(master) / 2
bin in vss v = vcm - v(master) / 2
bqp qp vss v = vcm + v(slave) / 2
bqn qn vss v = vcm - v(slave) / 2
.ends divider

.subckt converter inp inn t0 t1 t2 t3 out vdd vss
bout drive vss v = v(vdd,vss) * 0.5 * (1 + tanh((v(inp) - v(inn)) / 0.01))
rout drive out 300
cout out vss 3f
.ends converter

.subckt gate clk en park out vdd vss
bout drive vss v = v(clk,vss) * u(v(en)-0.35) * (1 - u(v(park)-0.35))
rout drive out 300
cout out vss 3f
.ends gate

* -----------------------------------------------------------------------------
* Update clock and bias
* -----------------------------------------------------------------------------

.subckt update_divider in out vdd vss
ain [in] [din] to_digital
afdiv din dout divide
aout [dout] [out] to_analog
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model divide d_fdiv div_factor=32 high_cycles=16 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p
.ends update_divider

.subckt bias vbn vbp vdd vss
vbn vbn vss 0.35
vbp vdd vbp 0.35
.ends bias

* -----------------------------------------------------------------------------
* Error detector
* -----------------------------------------------------------------------------

.subckt xor a b x xb vdd vss
bx drivex vss v = v(vdd,vss) * (0.5 - 0.5 * tanh(slope * (v(a) - 0.35)) * tanh(slope * (v(b) - 0.35)))
bxb drivexb vss v = v(vdd,vss) - v(drivex)
rx drivex x 300
rxb drivexb xb 300
.ends xor

.subckt average in out vss tau=1.2n
r1 in mid {10k*rspread}
c1 mid vss {tau/10k*cspread}
r2 mid out {100k*rspread}
c2 out vss {tau/100k*cspread}
.ends average

.subckt ladder vmid vhi vlo vdd vss
r1 vdd vhi {44.24k*rspread}
r2 vhi vmid {2.88k*rspread}
r3 vmid vlo {2.88k*rspread}
r4 vlo vss {44.24k*rspread}
.ends ladder

.subckt mux xor xnor avi avq avib avqb vmid vhi vlo s0 s1 s2 swap outp outn vdd vss
bsel sel vss v = u(v(s0)-0.35) + 2*u(v(s1)-0.35) + 4*u(v(s2)-0.35)
bplus plus vss v = v(sel) < 0.5 ? v(xor) : v(sel) < 1.5 ? v(avi) : v(sel) < 2.5 ? v(avib)
+ : v(sel) < 3.5 ? v(avqb) : v(sel) < 4.5 ? v(avq) : v(sel) < 6.5 ? v(xor) : v(vmid)
bminus minus vss v = v(sel) < 0.5 ? v(xnor) : v(sel) < 3.5 ? v(vmid) : v(sel) < 4.5 ? v(avi)
+ : v(sel) < 5.5 ? v(vhi) : v(sel) < 6.5 ? v(vlo) : v(vmid)
bp outp vss v = u(v(swap)-0.35) ? v(minus) : v(plus)
bn outn vss v = u(v(swap)-0.35) ? v(plus) : v(minus)
.ends mux

* Decides on the falling clock edge and holds until the next one.
.subckt comparator clk inp inn out vdd vss
adiff [%vd(inp inn)] [decision] sign
aclock [clk] [dclk] to_digital
ainvert dclk dclkb invert
aflop decision dclkb NULL NULL dq dqb flop
aout [dq] [out] to_analog
.model sign adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model invert d_inverter rise_delay=1p fall_delay=1p
.model flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p
.ends comparator
