loops: loop gain of every feedback amplifier but the input stage's, Tian probe at each amplifier's output

.param cpin=1p
.param vline=0 iline=0 vservo=0 iservo=0
.option gmin=1e-15
.csparam supply={vdd}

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
vstage stage 0 0.5
vmirror mirror 0 0.5

* INTEGRATORS
* Each state node is held by a source, as its capacitor holds it at the loops' crossings.
* Left free at low frequency, the state would close the lossless loop through the return and
* hide the local loop below 0 dB. Integrator1's output goes into the second state node,
* integrator2's into the comparator.
vclk clk 0 0
vprobe_return1 gate1 drive1 dc 0 ac 0
iprobe_return1 0 drive1 dc 0 ac 0
vprobe_cascode1 cascode1 boost1 dc 0 ac 0
iprobe_cascode1 0 boost1 dc 0 ac 0
vprobe_return2 gate2 drive2 dc 0 ac 0
iprobe_return2 0 drive2 dc 0 ac 0
xi1 vdd 0 state1 state2 0 clk int1 drive1 gate1 boost1 cascode1 integrator1
xi2 vdd 0 state2 plus minus 0 clk int2 drive2 gate2 integrator2
xcmp vdd 0 plus minus 0 vdd q qb comparator

* STATE LEVELS
* A copy of the state diode column carries k times the branch bias, and a source puts its
* level on the state node, so that the cell's own diode carries about the same.
iload1 vdd column1 0.3u
xcolumn1a column1 column1 middle1 0 sg13_lv_nmos w=0.2u l=8u
xcolumn1b middle1 column1 0 0 sg13_lv_nmos w=0.2u l=8u
estate1 state1 0 column1 0 1
iload2 vdd column2 0.3u
xcolumn2a column2 column2 middle2 0 sg13_lv_nmos w=0.2u l=8u
xcolumn2b middle2 column2 0 0 sg13_lv_nmos w=0.2u l=8u
estate2 state2 0 column2 0 1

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

* INTEGRATOR LOOPS
* Both static halves (clk at 0, then at VDD), with both states at 0.1, 1 and 1.9 times the
* 0.3 uA branch bias. The level tag is ten times k, so the load is the tag times 30 nA. The
* probes are switched by alter, because a reset would also undo the clock and the loads.
foreach half 0 1
  if $half = 1
    alter vclk dc = $&supply
  end
  foreach level 01 10 19
    let load = $level * 30n
    alter iload1 dc = $&load
    alter iload2 dc = $&load
    op
    let clock = v(clk)
    let state1 = v(state1)
    let state2 = v(state2)
    print clock state1 state2 > loops_state_{$half}_{$level}.txt
    alter @vprobe_return1[acmag] = 1
    ac dec 20 1 1g
    wrdata loops_return1_{$half}_{$level}_v.txt real(v(drive1)) imag(v(drive1)) real(v(gate1)) imag(v(gate1))
    alter @vprobe_return1[acmag] = 0
    alter @iprobe_return1[acmag] = 1
    ac dec 20 1 1g
    wrdata loops_return1_{$half}_{$level}_i.txt real(i(vprobe_return1)) imag(i(vprobe_return1))
    alter @iprobe_return1[acmag] = 0
    alter @vprobe_cascode1[acmag] = 1
    ac dec 20 1 1g
    wrdata loops_cascode1_{$half}_{$level}_v.txt real(v(boost1)) imag(v(boost1)) real(v(cascode1)) imag(v(cascode1))
    alter @vprobe_cascode1[acmag] = 0
    alter @iprobe_cascode1[acmag] = 1
    ac dec 20 1 1g
    wrdata loops_cascode1_{$half}_{$level}_i.txt real(i(vprobe_cascode1)) imag(i(vprobe_cascode1))
    alter @iprobe_cascode1[acmag] = 0
    alter @vprobe_return2[acmag] = 1
    ac dec 20 1 1g
    wrdata loops_return2_{$half}_{$level}_v.txt real(v(drive2)) imag(v(drive2)) real(v(gate2)) imag(v(gate2))
    alter @vprobe_return2[acmag] = 0
    alter @iprobe_return2[acmag] = 1
    ac dec 20 1 1g
    wrdata loops_return2_{$half}_{$level}_i.txt real(i(vprobe_return2)) imag(i(vprobe_return2))
    alter @iprobe_return2[acmag] = 0
  end
end

* DAC LOOPS
* Two ac runs per loop and pin capacitance: voltage and current injection at each break.
* The states are put back at the branch bias in the half with clk at 0 first.
alter vclk dc = 0
alter iload1 dc = 0.3u
alter iload2 dc = 0.3u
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
