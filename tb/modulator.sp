modulator: whole IP from a supply ramp, 32 settling and 128 counted cycles
.param iin=0.3u
.option method=gear reltol=5e-4 trtol=3
.param period=1.953125u
.param trel={16*period+50n}
.param tstop={trel+161*period}
.csparam input_current={iin}
.csparam release_time={trel}
.csparam clock_period={period}
.csparam stop_time={tstop}
.csparam supply={vdd}

* SUPPLY AND INPUTS
vdd vdd 0 pwl(0 0 5u {vdd})
ipd iin 0 {iin}
cpd iin 0 2p
vref vref 0 {vdd}
iref vref iref 1u
vclk clks 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
rclk clks clk 500
vrst rsts 0 pwl(0 0 5u {vdd} {trel} {vdd} {trel+2n} 0)
rrst rsts rst 500
cdout dout 0 20f

* STEP CONTROL
* The comparator regenerates 10 to 40 ns after each rising edge. Left to itself the solver
* grows its step to a few ns while the ramps rise and then stops with 'timestep too small'.
* These sources reach nothing in the IP. Their edges are breakpoints that keep the step short
* through that window.
vstep1 step1 0 pulse(0 1 {period/2+8n} 1n 1n 9n {period})
rstep1 step1 0 1meg
vstep2 step2 0 pulse(0 1 {period/2+24n} 1n 1n 9n {period})
rstep2 step2 0 1meg

.include $ROOT/cells/cobcurrentsigma.spice
xdut vdd 0 iin iref clk rst dout cobcurrentsigma

* OUTPUT I-V OF EACH INTEGRATOR, STATE NODE FORCED
vivdd vivdd 0 {vdd}
vforce force 0 0.55
vo1 o1 0 0.55
vo2 o2 0 {vdd-0.5}
vr2 r2 0 {vdd-0.5}
ib1 b1 0 0.3u
ib2 b2 0 0.3u
xiv1 vivdd 0 force o1 0 b1 integrator1
xiv2 vivdd 0 force o2 r2 0 b2 integrator2

.control
dc vforce 0 $&supply 5m
wrdata mod_iv1.txt -i(vo1)
wrdata mod_iv2.txt -i(vo2)
tran 50n $&stop_time 0 200n
let isupply = -i(vdd)
wrdata mod_tran.txt v(clk) v(dout) v(xdut.s1) v(xdut.s2) v(xdut.xi1.rep) v(xdut.xi2.rep) isupply
echo "p_iin = $&input_current" > mod_params.txt
echo "p_trel = $&release_time" >> mod_params.txt
echo "p_period = $&clock_period" >> mod_params.txt
echo "p_vdd = $&supply" >> mod_params.txt
.endc
.end
