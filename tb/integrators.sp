integrators: DC current gain of each integrator around its operating point
* The measured state node is held at its replica level by a servo filtered at 1e9 s, so a
* 0.1 Hz ac run sees the open integrator. Chain a drives integrator1, chain b integrator2.
* Each output goes into its real next stage at its operating point through an ammeter. The
* second state of chain a is held at its replica level: left free, its own tiny conductance
* would turn integrator1's output current into a huge swing on that node.
.option method=gear reltol=1e-4
.include $ROOT/cells/cobcurrentsigma.spice
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vrst0 rst0 0 0

* CHAIN A
iref_a vref iref_a 1u
xdac_a vdd 0 iref_a line_a line_a servo_a servo_a na1 na2 vdd 0 vdd vdd ib_dac_a ib_servo_a half_a dac
xbias_a vdd 0 line_a vdd ib1_a ib2_a sa2 half_a ibs_a ibm_a ib_dac_a line_a ib_servo_a bias
vns_a ibs_a 0 0.58
vnm_a ibm_a 0 0.58
vna1 na1 0 0.55
vna2 na2 0 0.55
xi1_a vdd 0 sa1 oa1 rst0 ib1_a integrator1
vam_a sa2 oa1 0
xi2_a vdd 0 sa2 cpa cna rst0 ib2_a integrator2
xcmp_a vdd 0 cpa cna 0 vdd qa qba comparator
gea 0 fa1 xi1_a.rep sa1 1
rfa1 fa1 0 1
cfa1 fa1 0 1e9
gsa1 0 sa1 fa1 0 1m
eha2 sa2 0 xi2_a.rep 0 1
iaca 0 sa1 dc 0 ac 1

* CHAIN B
iref_b vref iref_b 1u
xdac_b vdd 0 iref_b line_b line_b servo_b servo_b nb1 nb2 vdd 0 vdd vdd ib_dac_b ib_servo_b half_b dac
xbias_b vdd 0 line_b vdd ib1_b ib2_b sb2 half_b ibs_b ibm_b ib_dac_b line_b ib_servo_b bias
vns_b ibs_b 0 0.58
vnm_b ibm_b 0 0.58
vnb1 nb1 0 0.55
vnb2 nb2 0 0.55
xi1_b vdd 0 sb1 sb2 rst0 ib1_b integrator1
xi2_b vdd 0 sb2 ob2 cnb rst0 ib2_b integrator2
vam_b cpb ob2 0
xcmp_b vdd 0 cpb cnb 0 vdd qb qbb comparator
gfb1 0 fb1 xi1_b.rep sb1 1
rfb1 fb1 0 1
cfb1 fb1 0 1e9
gsb1 0 sb1 fb1 0 1m
gfb2 0 fb2 xi2_b.rep sb2 1
rfb2 fb2 0 1
cfb2 fb2 0 1e9
gsb2 0 sb2 fb2 0 1m
iacb 0 sb2 dc 0 ac 1

.control
op
print v(sa1) v(xi1_a.rep) v(sb2) v(xi2_b.rep) v(sa2)
ac lin 1 0.1 0.1
wrdata int_ac.txt real(i(vam_a)) imag(i(vam_a)) real(i(vam_b)) imag(i(vam_b))
ac lin 1 100k 100k
wrdata int_lag.txt real(i(vam_a)) imag(i(vam_a)) real(i(vam_b)) imag(i(vam_b))
.endc
.end
