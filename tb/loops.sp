loops: loop gain of the DAC reference loop and the drain servo, Tian probe at each amplifier's output

.param cpin=1p
.param vline=0 iline=0 vservo=0 iservo=0
.option gmin=1e-15

* SUPPLY AND REFERENCE
* IREF comes from a PMOS mirror, so its compliance ends near VDD as on a board.
vdd vdd 0 {vdd}
iset set 0 1u
xsrc1 set set vdd vdd sg13_lv_pmos w=10u l=10u
xsrc2 iref set vdd vdd sg13_lv_pmos w=10u l=10u
cpin iref 0 {cpin}

* DAC AND BIAS
* Each loop is broken at its amplifier's output: the follower's output (buffer) from the
* gate line, and the servo's output from the reference cascode's gate.
vprobe_line line buffer dc 0 ac {vline}
iprobe_line 0 buffer dc 0 ac {iline}
vprobe_servo cascode servo dc 0 ac {vservo}
iprobe_servo 0 servo dc 0 ac {iservo}
xdac vdd 0 iref buffer line servo cascode out1 out2 vdd vdd 0 0 level tail half dac
xbias vdd 0 line 0 int1 int2 sum2 half stage mirror level line tail bias

* LOADS
* The summing nodes sit at integrator1's replica level. b is high, so out1 carries its
* current and out2 is dumped.
vout1 out1 0 0.55
vout2 out2 0 0.55
vsum2 sum2 0 0.55
vint1 int1 0 {vdd-0.6}
vint2 int2 0 {vdd-0.6}
vstage stage 0 0.5
vmirror mirror 0 0.5

.control
* OPERATING POINT
op
let pin = v(iref)
let gate = v(line)
let drain = v(xdac.reference_drain)
let cell = v(xdac.cell1_units)
let gate_cascode = v(cascode)
let out1_ua = -1e6*i(vout1)
let supply_ua = -1e6*i(vdd)
print pin gate drain cell gate_cascode out1_ua supply_ua > loops_op.txt
print pin gate drain cell gate_cascode out1_ua supply_ua

* LOOP GAIN
* Four ac runs per pin capacitance: voltage and current injection at each break.
foreach cap 1p 10p
  alterparam cpin = $cap
  alterparam vline = 1
  reset
  ac dec 20 1 1g
  wrdata loops_line_{$cap}_v.txt real(v(buffer)) imag(v(buffer)) real(v(line)) imag(v(line))
  alterparam vline = 0
  alterparam iline = 1
  reset
  ac dec 20 1 1g
  wrdata loops_line_{$cap}_i.txt real(i(vprobe_line)) imag(i(vprobe_line))
  alterparam iline = 0
  alterparam vservo = 1
  reset
  ac dec 20 1 1g
  wrdata loops_servo_{$cap}_v.txt real(v(servo)) imag(v(servo)) real(v(cascode)) imag(v(cascode))
  alterparam vservo = 0
  alterparam iservo = 1
  reset
  ac dec 20 1 1g
  wrdata loops_servo_{$cap}_i.txt real(i(vprobe_servo)) imag(i(vprobe_servo))
  alterparam iservo = 0
end
.endc
.end
