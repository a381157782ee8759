dac block testbench

.param period=1.953125u edge=2n
.param tfirst=1.5u trst=3u
.csparam vsupply={vdd}
.csparam period={period}
.csparam tfirst={tfirst}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vsup vdd vcell 0
iref vdd ir dc 1u ac 1
ibias vdd ib 0.5u
itail vdd tail 0.5u
ibuffer line 0 3u
vhalf half 0 0.7

* SUMMING NODES AND DUMP
vo1 o1 0 0.55
vo2 o2 0 0.55
vdump vdd dmp 0
hsense nsense 0 vo1 1

* LOGIC
vb b 0 dc {vdd} pulse(0 {vdd} {tfirst} {edge} {edge} {period-edge} {2*period})
vbb bb 0 dc 0 pulse({vdd} 0 {tfirst} {edge} {edge} {period-edge} {2*period})
vrst rst 0 dc 0 pulse({vdd} 0 {trst} {edge} {edge} 1 2)

xdut vcell 0 ir line line servo servo o1 o2 dmp b bb rst ib tail half dac

.option method=gear reltol=1e-4 itl1=1000
.control

* OUT1 STATIC RATIO
alter vo1 dc = 0.37
op
let r = (-i(vo1)/1e-6 - 1)*1e6
set err1_037 = $&r
alter vo1 dc = 0.73
op
let r = (-i(vo1)/1e-6 - 1)*1e6
set err1_073 = $&r
alter vo1 dc = 0.55
op
let r = (-i(vo1)/1e-6 - 1)*1e6
set err1_055 = $&r
let s = ($err1_073 - $err1_037)
echo "err1_037_ppm = $err1_037"
echo "err1_055_ppm = $err1_055"
echo "err1_073_ppm = $err1_073"
echo "swing1_ppm = $&s"
let vn = v(line)
let vi = v(ir)
let vc = v(ib)
echo "v_line = $&vn"
echo "v_iref = $&vi"
echo "v_ibias = $&vc"

* OUT1 NOISE
noise v(nsense) iref dec 20 10 1k
let n = onoise_total*1e12
echo "noise1_pa = $&n"

* OUT2 STATIC RATIO
alter vb dc = 0
alter vbb dc = $&vsupply
alter vrst dc = 0
dc vo2 0.73 0.37 -0.18
let r = (-i(vo2)[0]/0.25e-6 - 1)*100
set err2_073 = $&r
let r = (-i(vo2)[1]/0.25e-6 - 1)*100
set err2_055 = $&r
let r = (-i(vo2)[2]/0.25e-6 - 1)*100
set err2_037 = $&r
let s = ($err2_073 - $err2_037)
echo "err2_037_pct = $err2_037"
echo "err2_055_pct = $err2_055"
echo "err2_073_pct = $err2_073"
echo "swing2_pct = $&s"

* SWITCHING
alter vb dc = $&vsupply
alter vbb dc = 0
let tend = tfirst + 4*period + 1.5u
tran 0.5n $&tend 0 2n
let trise = tfirst + 2*period + 1n
let tfall = trise + period
let i1 = -i(vo1)
let i2 = -i(vo2)
let isup = i(vsup) + i(vdump)

* reset window: b is high from tfirst, rst releases at trst
meas tran i1_rst avg i1 from=2.0u to=2.9u
meas tran i2_rst avg i2 from=0.5u to=1.4u
let x = i1_rst*1e9
echo "out1_rst_na = $&x"
let x = i2_rst*1e9
echo "out2_rst_na = $&x"

* settled currents on either side of each edge
let wbefore = 100n
let wafter = 800n
let ta = trise - wbefore
let tb = trise + wafter
let tc = tfall - wbefore
let td = tfall + wafter
let tq = trise + 0.8u
let tr = trise + 0.9u
let ts = tfall + 0.8u
let tu = tfall + 0.9u
meas tran i1_on avg i1 from=$&tq to=$&tr
meas tran i2_off avg i2 from=$&tq to=$&tr
meas tran i1_off avg i1 from=$&ts to=$&tu
meas tran i2_on avg i2 from=$&ts to=$&tu

* charge against an ideal step at the 50% point of the b edge
meas tran q1r integ i1 from=$&ta to=$&tb
meas tran q1f integ i1 from=$&tc to=$&td
meas tran q2r integ i2 from=$&ta to=$&tb
meas tran q2f integ i2 from=$&tc to=$&td
let e1r = (q1r - i1_off*wbefore - i1_on*wafter)*1e15
let e1f = (q1f - i1_on*wbefore - i1_off*wafter)*1e15
let e2r = (q2r - i2_on*wbefore - i2_off*wafter)*1e15
let e2f = (q2f - i2_off*wbefore - i2_on*wafter)*1e15
let e1p = e1r + e1f
let e2p = e2r + e2f
echo "qerr1_rise_fc = $&e1r"
echo "qerr1_fall_fc = $&e1f"
echo "qerr1_pulse_fc = $&e1p"
echo "qerr2_rise_fc = $&e2r"
echo "qerr2_fall_fc = $&e2f"
echo "qerr2_pulse_fc = $&e2p"
let x = (i1_on/1e-6 - 1)*100
echo "err1_tran_pct = $&x"
let x = (i2_on/0.25e-6 - 1)*100
echo "err2_tran_pct = $&x"

* supply current of the cell, dump included, over two toggling periods
let tp2 = trise + 2*period
meas tran isup_avg avg isup from=$&trise to=$&tp2
let x = isup_avg*1e6
echo "isup_ua = $&x"
meas tran vib_min min v(ib) from=$&ta to=$&td
meas tran vib_max max v(ib) from=$&ta to=$&td
let x = (vib_max - vib_min)*1e3
echo "vibias_ripple_mv = $&x"
.endc
.end
