gain: full-scale gain between the input mirror and the DAC
* The mirror output and the DAC's first output are held at integrator1's replica level, the
* summing node's mean, and then 0.12 V either side of it.
.option method=gear reltol=1e-4 itl1=1000 itl6=200
.include $ROOT/cells/cobcurrentsigma.spice
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 1u
vrst0 rst0 0 0

xdac vdd 0 iref line line servo servo d1 d2 vdd vdd 0 rst0 ib_dac ib_servo half dac
xbias vdd 0 line rst0 ib1 ib2 s2 half ib_stage ib_mirror ib_dac line ib_servo bias
xi1 vdd 0 s1 s2 rst0 ib1 drive1 drive1 boost1 boost1 integrator1
gerr 0 fs xi1.rep s1 1
rfs fs 0 1
gservo 0 s1 fs 0 1m
vs2 s2 0 0.55
vib2 ib2 0 {vdd-0.5}
elevel level 0 xi1.rep 0 1
vd1 d1 level 0
vd2 d2 0 0.55

ipd iin 0 0.1u
cpd iin 0 2p
xstage vdd 0 iin cg rgc rgc ib_stage input_stage
xmirror vdd 0 cg m 0 rst0 ib_mirror input_mirror
vm m level 0

.control
alter ipd dc = 0.1u
alter vm dc = 0
alter vd1 dc = 0
op
let mirror = i(vm)
let dac = -i(vd1)
let level = v(level)
print mirror dac level > gain_lo_mid.txt

alter ipd dc = 0.9u
alter vm dc = 0
alter vd1 dc = 0
op
let mirror = i(vm)
let dac = -i(vd1)
let level = v(level)
print mirror dac level > gain_hi_mid.txt

alter ipd dc = 0.1u
alter vm dc = 0.12
alter vd1 dc = 0.12
op
let mirror = i(vm)
let dac = -i(vd1)
let level = v(level)
print mirror dac level > gain_lo_up.txt

alter ipd dc = 0.9u
alter vm dc = 0.12
alter vd1 dc = 0.12
op
let mirror = i(vm)
let dac = -i(vd1)
let level = v(level)
print mirror dac level > gain_hi_up.txt

alter ipd dc = 0.1u
alter vm dc = -0.12
alter vd1 dc = -0.12
op
let mirror = i(vm)
let dac = -i(vd1)
let level = v(level)
print mirror dac level > gain_lo_down.txt

alter ipd dc = 0.9u
alter vm dc = -0.12
alter vd1 dc = -0.12
op
let mirror = i(vm)
let dac = -i(vd1)
let level = v(level)
print mirror dac level > gain_hi_down.txt
.endc
.end
