startup: DAC, bias tree and IIN pin from a supply ramp, IREF from a source with compliance to VDD

.param ramp=1u cpin=1p late=0
.param hold=31.25u
.param span=200u              $ run after the supply is final; the IIN pin needs about 150 us at slow_cold
.param pd_a=0 pd_b=0.1u       $ photodiode currents of copies a and b, the two slowest to settle
.csparam span={span}
* The 1 pS shunts keep the slow_cold run of the second-cut integrators from stopping with
* 'timestep too small' at 12.7 us, as the tree's lines come up. The 50 ns step cap of each
* transient does the same for the third cut's, which stopped 0.48 us into the ramp.
.option method=gear gmin=1e-15 rshunt=1e12

* SUPPLY, REFERENCE AND RESET
* RST rises with the supply and falls 16 clock periods after the supply is final, as
* long as the modulator bench holds it. The reference is a PMOS mirror whose input
* current ramps with the supply, so the pin never rises above VDD. In the late case its
* ramp starts `late` after time zero instead.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iset set 0 pwl({late} 0 {late+ramp} 1u)
xsource set set vdd vdd sg13_lv_pmos w=10u l=10u
vrsts rsts 0 pwl(0 0 {ramp} {vdd} {ramp+hold} {vdd} {ramp+hold+2n} 0)
rrst rsts rst 500
vb high 0 pwl(0 0 {ramp} {vdd})

* Copy a runs with b high, so out1 reaches its summing node. Copy b runs with b low for
* out2. Each has its own reference, tree and real loads. The summing nodes sit at the
* integrators' replica levels.
.include $ROOT/cells/cobcurrentsigma.spice

* COPY A, b high
xdac_a vdd 0 iref_a line_a line_a servo_a servo_a dacout1_a dacout2_a vdd high 0 rst dac_level_a dac_tail_a dac_half_a dac
xbias_a vdd 0 line_a rst tree_int1_a tree_int2_a tree_sum2_a tree_half_a tree_stage_a tree_mirror_a tree_dac_a tree_buffer_a tree_servo_a bias
xsource2_a iref_a set vdd vdd sg13_lv_pmos w=10u l=10u
cpin_a iref_a 0 {cpin}
vout1_a level1_a dacout1_a 0
vout2_a level2_a dacout2_a 0
vsum2_a tree_sum2_a level2_a 0
vhalf_a dac_half_a tree_half_a 0
vdac_a tree_dac_a dac_level_a 0
vservo_a tree_servo_a dac_tail_a 0
vbuffer_a line_a tree_buffer_a 0
vint1_a load_int1_a tree_int1_a 0
vint2_a load_int2_a tree_int2_a 0
vstage_a tree_stage_a load_stage_a 0
vmirror_a tree_mirror_a load_mirror_a 0
xint1_a vdd 0 state1_a int1out_a rst 0 load_int1_a drive1_a drive1_a boost1_a boost1_a integrator1
xint2_a vdd 0 state2_a int2out_a int2ref_a rst 0 load_int2_a drive2_a drive2_a integrator2
elevel1_a level1_a 0 xint1_a.rep 0 1
elevel2_a level2_a 0 xint2_a.rep 0 1
vint1out_a level2_a int1out_a 0
xcmpplus_a int2out_a int2out_a vdd vdd sg13_lv_pmos w=8u l=2u
xcmpminus_a int2ref_a int2ref_a vdd vdd sg13_lv_pmos w=8u l=2u
ipd_a iin_a 0 pwl(0 0 {ramp} {pd_a})
cpd_a iin_a 0 2p
xstage_a vdd 0 iin_a cg_a rgc_a rgc_a load_stage_a input_stage
xmirror_a vdd 0 cg_a mirrorout_a 0 rst load_mirror_a load_stage_a input_mirror
vmirrorout_a level1_a mirrorout_a 0

* COPY B, b low
xdac_b vdd 0 iref_b line_b line_b servo_b servo_b dacout1_b dacout2_b vdd 0 high rst dac_level_b dac_tail_b dac_half_b dac
xbias_b vdd 0 line_b rst tree_int1_b tree_int2_b tree_sum2_b tree_half_b tree_stage_b tree_mirror_b tree_dac_b tree_buffer_b tree_servo_b bias
xsource2_b iref_b set vdd vdd sg13_lv_pmos w=10u l=10u
cpin_b iref_b 0 {cpin}
vout1_b level1_b dacout1_b 0
vout2_b level2_b dacout2_b 0
vsum2_b tree_sum2_b level2_b 0
vhalf_b dac_half_b tree_half_b 0
vdac_b tree_dac_b dac_level_b 0
vservo_b tree_servo_b dac_tail_b 0
vbuffer_b line_b tree_buffer_b 0
vint1_b load_int1_b tree_int1_b 0
vint2_b load_int2_b tree_int2_b 0
vstage_b tree_stage_b load_stage_b 0
vmirror_b tree_mirror_b load_mirror_b 0
xint1_b vdd 0 state1_b int1out_b rst 0 load_int1_b drive1_b drive1_b boost1_b boost1_b integrator1
xint2_b vdd 0 state2_b int2out_b int2ref_b rst 0 load_int2_b drive2_b drive2_b integrator2
elevel1_b level1_b 0 xint1_b.rep 0 1
elevel2_b level2_b 0 xint2_b.rep 0 1
vint1out_b level2_b int1out_b 0
xcmpplus_b int2out_b int2out_b vdd vdd sg13_lv_pmos w=8u l=2u
xcmpminus_b int2ref_b int2ref_b vdd vdd sg13_lv_pmos w=8u l=2u
ipd_b iin_b 0 pwl(0 0 {ramp} {pd_b})
cpd_b iin_b 0 2p
xstage_b vdd 0 iin_b cg_b rgc_b rgc_b load_stage_b input_stage
xmirror_b vdd 0 cg_b mirrorout_b 0 rst load_mirror_b load_stage_b input_mirror
vmirrorout_b level1_b mirrorout_b 0

.control
* Settling runs: two supply ramps, two pin capacitances, IREF with the supply. Each reset
* drops the saved vector list, so it is given again.
foreach ramp 1u 1m
  foreach cap 1p 10p
    alterparam ramp = $ramp
    alterparam cpin = $cap
    reset
    save vout1_a#branch vout2_b#branch vsum2_a#branch vhalf_a#branch vint1_a#branch vint2_a#branch vstage_a#branch vmirror_a#branch vdac_a#branch vservo_a#branch vbuffer_a#branch v(iin_a) v(iin_b)
    let final = $ramp
    let stop = final + $&span
    let start = final - 2u
    if start < 0
      let start = 0
    end
    tran 100n $&stop $&start 50n
    let out1 = i(vout1_a)
    let out2 = i(vout2_b)
    let sum2 = i(vsum2_a)
    let half = i(vhalf_a)
    let int1 = i(vint1_a)
    let int2 = i(vint2_a)
    let stage = i(vstage_a)
    let mirror = i(vmirror_a)
    let level = i(vdac_a)
    let tail = i(vservo_a)
    let buffer = i(vbuffer_a)
    wrdata startup_{$ramp}_{$cap}.txt out1 out2 sum2 half int1 int2 stage mirror level tail buffer v(iin_a) v(iin_b)
    echo "final_{$ramp}_{$cap} = $&final" >> startup_cases.txt
  end
end

* Late reference: IREF reaches 1 uA 40 us after a 1 us supply ramp, into 10 pF
alterparam ramp = 1u
alterparam cpin = 10p
alterparam late = 40u
reset
save vout1_a#branch vout2_b#branch vsum2_a#branch vhalf_a#branch vint1_a#branch vint2_a#branch vstage_a#branch vmirror_a#branch vdac_a#branch vservo_a#branch vbuffer_a#branch v(iin_a) v(iin_b)
let arrival = 41u
echo "arrival_late = $&arrival" >> startup_cases.txt
let stop = arrival + $&span
let start = arrival - 3u
tran 100n $&stop $&start 50n
let out1 = i(vout1_a)
let out2 = i(vout2_b)
let sum2 = i(vsum2_a)
let half = i(vhalf_a)
let int1 = i(vint1_a)
let int2 = i(vint2_a)
let stage = i(vstage_a)
let mirror = i(vmirror_a)
let level = i(vdac_a)
let tail = i(vservo_a)
let buffer = i(vbuffer_a)
wrdata startup_late.txt out1 out2 sum2 half int1 int2 stage mirror level tail buffer v(iin_a) v(iin_b)
.endc
.end
