* cobcurrentsigma: second-order continuous-time current-mode delta-sigma modulator
.subckt cobcurrentsigma VDD VSS IIN IREF CLK RST DOUT

* INPUT PATH
xstage VDD VSS IIN cgdrain rgc rgc ib_stage input_stage
xmirror VDD VSS cgdrain s1 VSS RST ib_mirror ib_stage input_mirror

* LOOP FILTER
* Each return servo's output and the return gate line, and integrator1's booster output and
* its output cascode's gate, are joined here so that a bench can break each loop.
xi1 VDD VSS s1 s2 RST CLK ib_int1 drive1 drive1 boost1 boost1 integrator1
xi2 VDD VSS s2 cmpp cmpn RST CLK ib_int2 drive2 drive2 integrator2

* DECISION
xcmp VDD VSS cmpp cmpn CLK RST q qb comparator
xlatch VDD VSS q qb CLK RST b bb DOUT retiming_latch

* FEEDBACK AND BIAS
* The DAC's follower output and the gate line, and its servo output and the reference
* cascode's gate, are joined here so that a bench can break either loop.
xdac VDD VSS IREF line line servo servo s1 s2 VDD b bb RST ib_dac ib_servo half dac
xbias VDD VSS line RST ib_int1 ib_int2 s2 half ib_stage ib_mirror ib_dac line ib_servo bias

* WIRE LOADS
* Estimates for the routing between blocks. The top cell is not drawn, so they stay when
* the drawn cells are simulated from their extracted netlists.
cw1 s1 VSS 20f
cw2 s2 VSS 20f
cw3 cgdrain VSS 10f
cw4 cmpp VSS 5f
cw5 cmpn VSS 5f
cw6 q VSS 3f
cw7 qb VSS 3f
cw8 b VSS 10f
cw9 bb VSS 10f
cw10 line VSS 10f
cw11 RST VSS 20f
cw12 CLK VSS 10f
.ends cobcurrentsigma
