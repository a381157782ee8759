noise: input-referred noise current, 10 Hz to 1 kHz, .noise estimate
* Input stage, mirror, DAC and integrator1 share summing node 1, whose voltage is the output.
* The DAC's first output is held on, which overstates its share against its mean current.
* Its state is held at the replica level by a servo filtered at 1e9 s, silent in this band.
* Integrator1 runs as one static half (clk low). Its exchanged diode, copy, return and floor
* devices move their flicker noise to 512 kHz when clocked, so this estimate over-reports them.
.param iin=0.5u
.option method=gear reltol=1e-4 itl1=500
.include $ROOT/cells/cobcurrentsigma.spice
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 1u
vrst0 rst0 0 0

ipd iin 0 dc {iin} ac 1
cpd iin 0 2p
xstage vdd 0 iin cg rgc rgc ib_stage input_stage
xmirror vdd 0 cg s1 0 rst0 ib_mirror ib_stage input_mirror
xdac vdd 0 iref line line servo servo s1 d2 vdd vdd 0 rst0 ib_dac ib_servo half dac
xbias vdd 0 line rst0 ib1 ib2 s2 half ib_stage ib_mirror ib_dac line ib_servo bias
xi1 vdd 0 s1 s2 rst0 0 ib1 drive1 drive1 boost1 boost1 integrator1
gerr 0 fs xi1.rep s1 1
rfs fs 0 1
cfs fs 0 1e9
gservo 0 s1 fs 0 1m
vs2 s2 0 0.55
vd2 d2 0 0.55
vib2 ib2 0 {vdd-0.5}

.control
op
let level = v(s1)
let replica = v(xi1.rep)
print level replica > noise_point.txt
noise v(s1) ipd dec 20 10 1k
setplot noise2
let inoise_pa = 1e12*inoise_total
print inoise_pa >> noise_point.txt
.endc
.end
