gain: full-scale gain and offset between the input mirror and the DAC
* The mirror output and the DAC's first output are held at integrator1's replica level, the
* summing node's mean, and then 0.12 V either side of it.
.option method=gear reltol=1e-4 itl1=1000 itl6=200
.include $ROOT/cells/cobcurrentsigma.spice
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 1u
vrst0 rst0 0 0

* DAC, BIAS AND SUMMING-NODE LEVEL
xdac vdd 0 iref line line servo servo d1 d2 vdd vdd 0 rst0 ib_dac ib_servo half dac
xbias vdd 0 line rst0 ib1 ib2 s2 half ib_stage ib_mirror ib_dac line ib_servo bias
xi1 vdd 0 s1 s2 rst0 0 ib1 drive1 drive1 boost1 boost1 integrator1
gerr 0 fs xi1.rep s1 1
rfs fs 0 1
gservo 0 s1 fs 0 1m
vs2 s2 0 0.55
vib2 ib2 0 {vdd-0.5}
elevel level 0 xi1.rep 0 1
vd1 d1 level 0
vd2 d2 0 0.55

* INPUT PATH
* One path serves every current, so that the slope and the offset come from one mismatch
* draw. A dc sweep carries each operating point to the next, because separate operating
* points failed to converge in one sample of forty.
ipd iin 0 0.1u
cpd iin 0 2p
xstage vdd 0 iin cg rgc rgc ib_stage input_stage
xmirror vdd 0 cg m 0 rst0 ib_mirror ib_stage input_mirror
vm m level 0

.control
foreach mv 0 120 -120
  let shift = $mv/1000
  alter vm dc = $&shift
  alter vd1 dc = $&shift
  destroy all
  dc ipd 0.1u 0.9u 0.2u
  foreach na 100 300 900
    let point = ($na - 100)/200
    let photo = "i-sweep"[point]
    let mirror = i(vm)[point]
    let dac = -i(vd1)[point]
    let node_level = v(level)[point]
    print photo mirror dac node_level > gain_{$na}na_{$mv}mv.txt
  end
end
.endc
.end
