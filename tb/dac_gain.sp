dac_gain: full-scale gain of the DAC's two outputs against IREF, outputs at the summing-node level
* The follower and the servo output are joined to the line and the cascode gate as the top
* cell joins them. The switch level, the servo tail and the follower's sink are bench
* sources at the bias tree's currents.
* A shunt of 1 Tohm on every node lets the operating point converge with b low, which
* failed in half the mismatch samples at slow_cold. It moves IREF by under 1 ppm.
.option method=gear reltol=1e-4 itl1=1000 itl6=200 rshunt=1e12
.csparam supply={vdd}
vdd vdd 0 {vdd}
* IREF comes from a PMOS mirror, so its compliance ends near VDD as on a board.
iset set 0 1u
xsource1 set set vdd vdd sg13_lv_pmos w=10u l=10u
xsource2 pin set vdd vdd sg13_lv_pmos w=10u l=10u
vsense pin iref 0
ilevel vdd level 0.5u
itail vdd tail 0.5u
ibuffer line 0 3u
vhalf half 0 0.7
vb b 0 {vdd}
vbn bn 0 0
vrst rst 0 0
vout1 out1 0 0.55
vout2 out2 0 0.55

xdac vdd 0 iref line line servo servo out1 out2 vdd b bn rst level tail half dac

.control
op
let reference = i(vsense)
let out1 = -i(vout1)
let level = v(line)
print reference out1 level > dac_gain_out1.txt

alter vb dc = 0
alter vbn dc = $&supply
op
let reference = i(vsense)
let out2 = -i(vout2)
let level = v(line)
print reference out2 level > dac_gain_out2.txt
.endc
.end
