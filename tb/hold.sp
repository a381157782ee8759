hold: clocked integrator1 alone, state held at its mean point for density 0.5
.param period=1.953125u
.param duty=0.5
* The periods' means settled within two periods at every corner and in the worst slow_cold
* mismatch samples, so eight are skipped before the ten that are counted.
.param settle=8
.param counted=10
.param tstop={(settle+counted+1)*period}
.param charge_scale=1p
* trtol=1 holds the ten-period mean to about 0.01 nA of a run at reltol=1e-5. At the
* default trtol the means of successive ten-period windows scattered by 0.07 nA.
.option method=gear reltol=1e-4 trtol=1 itl1=1000 itl6=200
.include $ROOT/cells/cobcurrentsigma.spice
.csparam supply={vdd}
.csparam stop_time={tstop}
.csparam settle_periods={settle}
.csparam counted_periods={counted}
.csparam charge_capacitance={charge_scale}
vdd vdd 0 {vdd}

* CLOCK
* First rising edge half a period in, so the operating point is phase b.
vclk clks 0 pulse(0 {vdd} {period/2} 2n 2n {duty*period-2n} {period})
rclk clks clk 500

* INTEGRATOR1
* The output is held at the level of a 0.3 uA diode column, which is both the state's mean
* point at density 0.5 and integrator2's replica level, so one column serves both.
ib1 b1 0 0.3u
xi1 vdd 0 s1 o1 0 clk b1 dr1 dr1 bo1 bo1 integrator1
icol vdd col 0.3u
xcola col col colm 0 sg13_lv_nmos w=0.2u l=8u
xcolb colm col 0 0 sg13_lv_nmos w=0.2u l=8u
ehold level 0 col 0 1
vhold s1 level 0
vout level o1 0

* CHARGE
* The hold current is integrated on a capacitor in the circuit, with the solver's own
* integration, so that the charge of every clock edge is counted exactly as the cell's node
* charges are. A trapezoid over the printed points read -0.60 nA where the circuit gave -0.52.
fq 0 q vhold 1
cq q 0 {charge_scale}
rq q 0 1e15
.ic v(q)=0

.control
set numdgt=12
save v(clk) v(q)
foreach percent 50 49 51
  let fraction = $percent/100
  alterparam duty = $&fraction
  reset
  tran 10n $&stop_time 0 50n
  wrdata hold_{$percent}.txt v(clk) v(q)
end
echo "p_vdd = $&supply" > hold_params.txt
echo "p_charge = $&charge_capacitance" >> hold_params.txt
echo "p_settle = $&settle_periods" >> hold_params.txt
echo "p_count = $&counted_periods" >> hold_params.txt
.endc
.end
