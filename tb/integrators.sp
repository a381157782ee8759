integrators: DC current gain of each integrator at the loop's mean operating points
* Chain a measures integrator1 and chain b integrator2, each with every real driver on its
* state node. A source through 1e15 H holds each measured state at its replica level plus an
* offset, so a 0.1 Hz ac run sees the open integrator. The control section searches the
* offsets until each output current is the loop's mean for density d:
*   integrator1 sinks IB1 + ID2*(d - 1/2), read from the bias tree's sources into s2;
*   integrator2 sinks its replica current plus the ripple mean of the second state, which the
*   normalised loop (r = 0.27, half a period of delay) gives as -0.21, 0.076 and 0.21 units at
*   d = 0.1, 0.5 and 0.9, about +21, -7.6 and -21 nA at g2 = 0.2.
* A servo that drove the state from the current error lost the operating point at slow_cold
* and fast_hot, and so did a 1 S hold through a filter. The inductor is a short in the
* operating point, so the point found with b low serves for b high as well. Without rshunt
* (1 pS a node, 1e-6 of gm) one operating point in a few failed at tt and slow_cold.
* The other state of each chain is held at the other chain's level through a filter at
* 1e12 s, so no ac reaches it. The post weighs the node conductances of the b-low and
* b-high runs by d.
* Every point is run in both static halves of the exchange, clk at 0 and at VDD, by altering
* vclk, because a second set of instances would draw its own mismatch. The exchanged cell
* spends half of each period in either half, so the post takes the mean of the two halves'
* node conductances as its leak. Each half has its own mean point.
.option method=gear reltol=1e-4 itl1=1000 itl6=200 rshunt=1e12
.include $ROOT/cells/cobcurrentsigma.spice
.csparam supply={vdd}
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vbit bit 0 0
vbitn bitn 0 {vdd}
vden den 0 0.5
vshift shift 0 -7.6n
vclk clk 0 0

* CHAIN A, INTEGRATOR1
iref_a vref iref_a 1u
xdac_a vdd 0 iref_a line_a line_a servo_a servo_a s1_a s2_a vdd bit bitn 0 ibd_a ibv_a hd_a dac
xbias_a vdd 0 line_a 0 ib1_a ib2_a sum2_a half_a ibs_a ibm_a ibd_a line_a ibv_a bias
vhalf_a half_a hd_a 0
vsum2_a sum2_a s2_a 0
ipd_a iin_a 0 0.5u
cpd_a iin_a 0 2p
xstage_a vdd 0 iin_a cg_a rgc_a rgc_a ibs_a input_stage
xmirror_a vdd 0 cg_a s1_a 0 0 ibm_a ibs_a input_mirror
xi1_a vdd 0 s1_a o1_a 0 clk ib1_a dr1_a dr1_a bo1_a bo1_a integrator1
vam_a s2_a o1_a 0
xi2_a vdd 0 s2_a cp_a cn_a 0 clk ib2_a dr2_a dr2_a integrator2
xcmp_a vdd 0 cp_a cn_a 0 vdd q_a qn_a comparator
eh2_a s2_a 0 lp2 0 1
eta replica1 0 xi1_a.rep 0 1
voffset1 hold1 replica1 0
lhold1 hold1 s1_a 1e15
iac_a 0 s1_a dc 0 ac 1

* STATE DIODE COPY
* The cell's diode current cannot be read on an extracted netlist. A copy of its column sits
* at the first state's voltage on gate and drain, from a source, so that it adds no load to
* the node, and vcolumn reads its current.
ecolumn column 0 s1_a 0 1
vcolumn column drain 0
xcolumn1 drain column middle 0 sg13_lv_nmos w=0.2u l=8u
xcolumn2 middle column 0 0 sg13_lv_nmos w=0.2u l=8u

* CHAIN B, INTEGRATOR2
iref_b vref iref_b 1u
xdac_b vdd 0 iref_b line_b line_b servo_b servo_b s1_b s2_b vdd bit bitn 0 ibd_b ibv_b hd_b dac
xbias_b vdd 0 line_b 0 ib1_b ib2_b sum2_b half_b ibs_b ibm_b ibd_b line_b ibv_b bias
vhalf_b half_b hd_b 0
vsum2_b sum2_b s2_b 0
ipd_b iin_b 0 0.5u
cpd_b iin_b 0 2p
xstage_b vdd 0 iin_b cg_b rgc_b rgc_b ibs_b input_stage
xmirror_b vdd 0 cg_b s1_b 0 0 ibm_b ibs_b input_mirror
xi1_b vdd 0 s1_b s2_b 0 clk ib1_b dr1_b dr1_b bo1_b bo1_b integrator1
xi2_b vdd 0 s2_b o2_b rf_b 0 clk ib2_b dr2_b dr2_b integrator2
vam_b cp_b o2_b 0
vrf_b cn_b rf_b 0
xcmp_b vdd 0 cp_b cn_b 0 vdd q_b qn_b comparator
eh1_b s1_b 0 lp1 0 1
etb replica2 0 xi2_b.rep 0 1
voffset2 hold2 replica2 0
lhold2 hold2 s2_b 1e15
iac_b 0 s2_b dc 0 ac 1

* LEVEL HOLDS
glp1 0 lp1 s1_a 0 1
rlp1 lp1 0 1
clp1 lp1 0 1e12
glp2 0 lp2 s2_b 0 1
rlp2 lp2 0 1
clp2 lp2 0 1e12

.control
set offset1 = 0
set offset2 = 0
foreach point 1 2 3
  if $point = 1
    alter vden dc = 0.1
    alter vshift dc = 21n
    alter ipd_a dc = 0.1u
    alter ipd_b dc = 0.1u
  end
  if $point = 2
    alter vden dc = 0.5
    alter vshift dc = -7.6n
    alter ipd_a dc = 0.5u
    alter ipd_b dc = 0.5u
  end
  if $point = 3
    alter vden dc = 0.9
    alter vshift dc = -21n
    alter ipd_a dc = 0.9u
    alter ipd_b dc = 0.9u
  end
  foreach half 0 1
    if $half = 0
      alter vclk dc = 0
    else
      alter vclk dc = $&supply
    end
    alter vbit dc = 0
    alter vbitn dc = $&supply

    * MEAN POINT
    * Newton steps on each offset, from a slope of 1.5 uS and then along the secant of
    * the last two. The count is fixed and the post checks the last error.
    set slope1 = 1.5u
    set slope2 = 1.5u
    repeat 6
      alter voffset1 dc = $offset1
      alter voffset2 dc = $offset2
      op
      let error1 = i(vam_a) - (i(vsum2_a) - 2*(1 - v(den))*i(vhalf_a))
      let error2 = i(vam_b) - (i(vrf_b) + v(shift))
      let next1 = $offset1 - error1/$slope1
      let next2 = $offset2 - error2/$slope2
      if $?last1
        if abs($offset1 - $last1) > 1e-6
          let slope = (error1 - $lasterror1)/($offset1 - $last1)
          if slope > 0
            let next1 = $offset1 - error1/slope
            set slope1 = "$&slope"
          end
        end
        if abs($offset2 - $last2) > 1e-6
          let slope = (error2 - $lasterror2)/($offset2 - $last2)
          if slope > 0
            let next2 = $offset2 - error2/slope
            set slope2 = "$&slope"
          end
        end
      end
      set last1 = "$offset1"
      set last2 = "$offset2"
      set lasterror1 = "$&error1"
      set lasterror2 = "$&error2"
      set offset1 = "$&next1"
      set offset2 = "$&next2"
    end
    alter voffset1 dc = $last1
    alter voffset2 dc = $last2
    let density = v(den)
    let clock = v(clk)
    let state1 = v(s1_a)
    let state2 = v(s2_b)
    let error1 = $lasterror1
    let error2 = $lasterror2
    print density clock state1 state2 error1 error2 > int_op_{$point}_{$half}.txt
    unset last1

    * GAIN
    foreach bit 0 1
      if $bit = 1
        alter vbit dc = $&supply
        alter vbitn dc = 0
      end
      ac lin 1 0.1 0.1
      wrdata int_ac_{$point}_{$half}_{$bit}.txt real(v(s1_a)) imag(v(s1_a)) real(i(vam_a)) imag(i(vam_a)) real(v(s2_b)) imag(v(s2_b)) real(i(vam_b)) imag(i(vam_b)) real(i(vcolumn)) imag(i(vcolumn))
    end
  end
end

* OUTPUT LAG
* Read at d = 0.9 with b high and clk at VDD, the last point run.
ac lin 1 100k 100k
wrdata int_lag.txt real(i(vam_a)) imag(i(vam_a)) real(i(vam_b)) imag(i(vam_b))
.endc
.end
