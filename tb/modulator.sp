modulator: whole IP from a supply ramp, 32 settling and 128 counted cycles
.param iin=0.3u
.param counted=128
* rshunt puts 1 pS on every node. Without it the run at slow_cold, 0.9 uA, stopped with
* 'timestep too small' after the integrators' return servos went in.
.option method=gear reltol=5e-4 trtol=3 vntol=1e-5 abstol=1e-11 rshunt=1e12
.param period=1.953125u
.param trel={16*period+50n}
.param tstop={trel+(33+counted)*period}
.csparam input_current={iin}
.csparam release_time={trel}
.csparam clock_period={period}
.csparam stop_time={tstop}
.csparam counted_cycles={counted}
.csparam supply={vdd}

* SUPPLY AND INPUTS
vdd vdd 0 pwl(0 0 5u {vdd})
* The photodiode and reference currents ramp with the supply, so that the chip starts from
* rest rather than from currents forced into it unpowered.
ipd iin 0 pwl(0 0 5u {iin})
cpd iin 0 2p
vref vref 0 {vdd}
iref vref iref pwl(0 0 5u 1u)
cpin iref 0 1p                $ the reference pin and its source; iref is a high-impedance servo node
vclk clks 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
rclk clks clk 500
vrst rsts 0 pwl(0 0 5u {vdd} {trel} {vdd} {trel+2n} 0)
rrst rsts rst 500
cdout dout 0 20f

* STEP CONTROL
* The comparator regenerates 10 to 50 ns after each rising edge. Left to itself the solver
* grows its step to a few ns while the ramps rise and then stops with 'timestep too small'.
* This source reaches nothing in the IP. Its corners, every 2 ns through that window and
* through the first 20 ns after each falling edge, where the retiming latch switches, are
* breakpoints that keep the step short there. With corners every 4 ns and none at the
* falling edge, three runs in twelve stopped at one such edge.
vstep step 0 pwl(0 0 2n 1 4n 0 6n 1 8n 0 10n 1 12n 0 14n 1 16n 0 18n 1 20n 0 {period/2+4n} 1 {period/2+6n} 0 {period/2+8n} 1 {period/2+10n} 0 {period/2+12n} 1 {period/2+14n} 0 {period/2+16n} 1 {period/2+18n} 0 {period/2+20n} 1 {period/2+22n} 0 {period/2+24n} 1 {period/2+26n} 0 {period/2+28n} 1 {period/2+30n} 0 {period/2+32n} 1 {period/2+34n} 0 {period/2+36n} 1 {period/2+38n} 0 {period/2+40n} 1 {period/2+42n} 0 {period/2+44n} 1 {period/2+46n} 0 {period/2+48n} 1 {period/2+50n} 0 {period/2+52n} 1 {period/2+54n} 0 {period/2+56n} 1 {period/2+58n} 0 {period/2+60n} 1 {period} 0) r=0
rstep step 0 1meg

.include $ROOT/cells/cobcurrentsigma.spice
xdut vdd 0 iin iref clk rst dout cobcurrentsigma

* STATE DIODE
* A copy of the state column, gate and drain joined, gives the current that each state
* voltage stands for. Extraction adds only capacitance, so its DC curve holds for a drawn
* integrator too.
vdiode diode 0 0.55
xda diode diode dmid 0 sg13_lv_nmos w=0.2u l=8u
xdb dmid diode 0 0 sg13_lv_nmos w=0.2u l=8u

.control
* Twelve digits, because the 2 ns breakpoints give steps that six digits cannot tell apart.
set numdgt=12
save v(clk) v(dout) v(xdut.s1) v(xdut.s2) v(xdut.xi1.rep) v(xdut.xi2.rep) vdd#branch vdiode#branch
dc vdiode 0 $&supply 5m
wrdata mod_diode.txt -i(vdiode)
tran 50n $&stop_time 0 200n
let isupply = -i(vdd)
wrdata mod_tran.txt v(clk) v(dout) v(xdut.s1) v(xdut.s2) v(xdut.xi1.rep) v(xdut.xi2.rep) isupply
echo "p_iin = $&input_current" > mod_params.txt
echo "p_trel = $&release_time" >> mod_params.txt
echo "p_period = $&clock_period" >> mod_params.txt
echo "p_vdd = $&supply" >> mod_params.txt
echo "p_count = $&counted_cycles" >> mod_params.txt
.endc
.end
