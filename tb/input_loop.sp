input_loop: loop gain of the input stage's regulated cascode, Tian probe

vdd vdd 0 {vdd}

* PROBED PATH
* Two copies of the path for one photodiode current. The v copy takes the voltage injection
* of the Tian probe and the i copy the current injection, so one ac run holds both halves.
* Bench sources stand in for the tree's 0.2 uA lines.
.subckt tian_path vdd params: current=0
ipd_v iin_v 0 {current}
cpd_v iin_v 0 2p
ibstage_v vdd bstage_v 0.2u
ibmirror_v vdd bmirror_v 0.2u
xstage_v vdd 0 iin_v mid_v boost_v gate_v bstage_v input_stage
xmirror_v vdd 0 mid_v sum_v 0 0 bmirror_v bstage_v input_mirror
vsum_v sum_v 0 0.55
vprobe_v gate_v boost_v dc 0 ac 1
iprobe_v 0 boost_v dc 0 ac 0

ipd_i iin_i 0 {current}
cpd_i iin_i 0 2p
ibstage_i vdd bstage_i 0.2u
ibmirror_i vdd bmirror_i 0.2u
xstage_i vdd 0 iin_i mid_i boost_i gate_i bstage_i input_stage
xmirror_i vdd 0 mid_i sum_i 0 0 bmirror_i bstage_i input_mirror
vsum_i sum_i 0 0.55
vprobe_i gate_i boost_i dc 0 ac 0
iprobe_i 0 boost_i dc 0 ac 1
.ends tian_path

* PHOTODIODE CURRENTS
xpath_0 vdd tian_path current=0
xpath_1 vdd tian_path current=0.1u
xpath_5 vdd tian_path current=0.5u
xpath_9 vdd tian_path current=0.9u

.option itl1=500

.control

* COMMON-GATE HEADROOM
op
foreach k 0 1 5 9
  let headroom = 1e3*(@n.xpath_{$k}.xstage_v.xcommon.nsg13_lv_nmos[vds] - @n.xpath_{$k}.xstage_v.xcommon.nsg13_lv_nmos[vdss])
  let iin_level = v(xpath_{$k}.iin_v)
  echo "cg_headroom_iin{$k}_mv = $&headroom"
  echo "iin_voltage_iin{$k}_v = $&iin_level"
  echo "headroom_iin{$k} = $&headroom" >> loop_headroom.txt
end

* LOOP GAIN
* T from the two injections, its crossing found in the post
ac dec 40 1 1g
foreach k 0 1 5 9
  let tv = -v(xpath_{$k}.boost_v)/v(xpath_{$k}.gate_v)
  let ti = -(1 + i(v.xpath_{$k}.vprobe_i))/i(v.xpath_{$k}.vprobe_i)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop_iin{$k}.txt real(loop) imag(loop)
end
.endc

.end
