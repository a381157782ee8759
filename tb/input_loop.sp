input stage local loop gain

vdd vdd 0 {vdd}

.param iin0=0 iin1=0.1u iin5=0.5u iin9=0.9u

* Each photodiode current has two copies of the path. The v copy takes the
* voltage injection of the Tian probe and the i copy the current injection,
* so one ac run holds both halves of the measurement.

* IIN 0, VOLTAGE INJECTION
ipd_v0 iin_v0 0 {iin0}
cpd_v0 iin_v0 0 2p
ibstage_v0 vdd bstage_v0 0.1u
ibmirror_v0 vdd bmirror_v0 0.1u
xstage_v0 vdd 0 iin_v0 mid_v0 boost_v0 gate_v0 bstage_v0 input_stage
xmirror_v0 vdd 0 mid_v0 sum_v0 0 0 bmirror_v0 input_mirror
vsum_v0 sum_v0 0 0.55
vprobe_v0 gate_v0 boost_v0 dc 0 ac 1
iprobe_v0 0 boost_v0 dc 0 ac 0

* IIN 0, CURRENT INJECTION
ipd_i0 iin_i0 0 {iin0}
cpd_i0 iin_i0 0 2p
ibstage_i0 vdd bstage_i0 0.1u
ibmirror_i0 vdd bmirror_i0 0.1u
xstage_i0 vdd 0 iin_i0 mid_i0 boost_i0 gate_i0 bstage_i0 input_stage
xmirror_i0 vdd 0 mid_i0 sum_i0 0 0 bmirror_i0 input_mirror
vsum_i0 sum_i0 0 0.55
vprobe_i0 gate_i0 boost_i0 dc 0 ac 0
iprobe_i0 0 boost_i0 dc 0 ac 1

* IIN 0.1U, VOLTAGE INJECTION
ipd_v1 iin_v1 0 {iin1}
cpd_v1 iin_v1 0 2p
ibstage_v1 vdd bstage_v1 0.1u
ibmirror_v1 vdd bmirror_v1 0.1u
xstage_v1 vdd 0 iin_v1 mid_v1 boost_v1 gate_v1 bstage_v1 input_stage
xmirror_v1 vdd 0 mid_v1 sum_v1 0 0 bmirror_v1 input_mirror
vsum_v1 sum_v1 0 0.55
vprobe_v1 gate_v1 boost_v1 dc 0 ac 1
iprobe_v1 0 boost_v1 dc 0 ac 0

* IIN 0.1U, CURRENT INJECTION
ipd_i1 iin_i1 0 {iin1}
cpd_i1 iin_i1 0 2p
ibstage_i1 vdd bstage_i1 0.1u
ibmirror_i1 vdd bmirror_i1 0.1u
xstage_i1 vdd 0 iin_i1 mid_i1 boost_i1 gate_i1 bstage_i1 input_stage
xmirror_i1 vdd 0 mid_i1 sum_i1 0 0 bmirror_i1 input_mirror
vsum_i1 sum_i1 0 0.55
vprobe_i1 gate_i1 boost_i1 dc 0 ac 0
iprobe_i1 0 boost_i1 dc 0 ac 1

* IIN 0.5U, VOLTAGE INJECTION
ipd_v5 iin_v5 0 {iin5}
cpd_v5 iin_v5 0 2p
ibstage_v5 vdd bstage_v5 0.1u
ibmirror_v5 vdd bmirror_v5 0.1u
xstage_v5 vdd 0 iin_v5 mid_v5 boost_v5 gate_v5 bstage_v5 input_stage
xmirror_v5 vdd 0 mid_v5 sum_v5 0 0 bmirror_v5 input_mirror
vsum_v5 sum_v5 0 0.55
vprobe_v5 gate_v5 boost_v5 dc 0 ac 1
iprobe_v5 0 boost_v5 dc 0 ac 0

* IIN 0.5U, CURRENT INJECTION
ipd_i5 iin_i5 0 {iin5}
cpd_i5 iin_i5 0 2p
ibstage_i5 vdd bstage_i5 0.1u
ibmirror_i5 vdd bmirror_i5 0.1u
xstage_i5 vdd 0 iin_i5 mid_i5 boost_i5 gate_i5 bstage_i5 input_stage
xmirror_i5 vdd 0 mid_i5 sum_i5 0 0 bmirror_i5 input_mirror
vsum_i5 sum_i5 0 0.55
vprobe_i5 gate_i5 boost_i5 dc 0 ac 0
iprobe_i5 0 boost_i5 dc 0 ac 1

* IIN 0.9U, VOLTAGE INJECTION
ipd_v9 iin_v9 0 {iin9}
cpd_v9 iin_v9 0 2p
ibstage_v9 vdd bstage_v9 0.1u
ibmirror_v9 vdd bmirror_v9 0.1u
xstage_v9 vdd 0 iin_v9 mid_v9 boost_v9 gate_v9 bstage_v9 input_stage
xmirror_v9 vdd 0 mid_v9 sum_v9 0 0 bmirror_v9 input_mirror
vsum_v9 sum_v9 0 0.55
vprobe_v9 gate_v9 boost_v9 dc 0 ac 1
iprobe_v9 0 boost_v9 dc 0 ac 0

* IIN 0.9U, CURRENT INJECTION
ipd_i9 iin_i9 0 {iin9}
cpd_i9 iin_i9 0 2p
ibstage_i9 vdd bstage_i9 0.1u
ibmirror_i9 vdd bmirror_i9 0.1u
xstage_i9 vdd 0 iin_i9 mid_i9 boost_i9 gate_i9 bstage_i9 input_stage
xmirror_i9 vdd 0 mid_i9 sum_i9 0 0 bmirror_i9 input_mirror
vsum_i9 sum_i9 0 0.55
vprobe_i9 gate_i9 boost_i9 dc 0 ac 0
iprobe_i9 0 boost_i9 dc 0 ac 1

.control

* COMMON-GATE HEADROOM
op
foreach k 0 1 5 9
  let headroom = 1e3*(@n.xstage_v{$k}.xcommon.nsg13_lv_nmos[vds] - @n.xstage_v{$k}.xcommon.nsg13_lv_nmos[vdss])
  let iin_v = v(iin_v{$k})
  echo "cg_headroom_iin{$k}_mv = $&headroom"
  echo "iin_voltage_iin{$k}_v = $&iin_v"
  echo "headroom_iin{$k} = $&headroom" >> loop_headroom.txt
end

* LOOP GAIN
* Tian's two injections give the loop gain T; its crossing is found in the post.
ac dec 40 1 1g
foreach k 0 1 5 9
  let tv = -v(boost_v{$k})/v(gate_v{$k})
  let ti = -(1 + i(vprobe_i{$k}))/i(vprobe_i{$k})
  let loop = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop_iin{$k}.txt real(loop) imag(loop)
end
.endc

.end
