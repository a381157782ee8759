* dac
.subckt dac VDD VSS iref nref out1 out2 dump b bb rst ibias

* REFERENCE
xmref iref nref VSS VSS sg13_lv_nmos w=40u l=40u $ unit, matching and flicker noise

* DRAIN SERVO
* The amplifier holds the reference drain (iref) at the drain of the out1 unit (x1),
* so the copy does not depend on the steep drain conductance of the 40u/40u unit.
* The gate capacitance of nref is its compensation, so its gain must stay low.
xmpa amp iref tail VDD sg13_lv_pmos w=4u l=4u $ input pair, offset against input capacitance
xmpb nref x1 tail VDD sg13_lv_pmos w=4u l=4u $ input pair
xmna amp amp VSS VSS sg13_lv_nmos w=4u l=40u $ load at the unit current density, so amp tracks nref
xmnb nref amp VSS VSS sg13_lv_nmos w=4u l=40u $ load
xmpt tail pbias VDD VDD sg13_lv_pmos w=3u l=8u $ tail, 1.5x the bias branch
xmpd pbias pbias VDD VDD sg13_lv_pmos w=2u l=8u $ tail mirror diode
xmnc pbias nref VSS VSS sg13_lv_nmos w=4u l=40u $ main bias, a 0.1 copy of iref that tracks the loads
xmnt pbias ibias level VSS sg13_lv_nmos w=1u l=160u $ small start-up share from ibias

* START-UP
* With nref low the servo, its tail and the bias tree all stay off, and the reference
* current has no path, so iref rises. This device then lifts nref. In operation its Vgs is
* -0.05 V at tt and -0.14 V at slow_cold, and what it leaks at fast_hot the servo absorbs.
xmsu VDD iref nref VSS sg13_lv_nmos w=0.3u l=20u $ narrow and long, off in operation

* CASCODE LEVEL
* The bottom device works at the edge of saturation, so the level node sits a few
* thermal voltages above VSS and the cell x nodes follow it at every corner.
xmh1 ibias ibias hmid VSS sg13_lv_nmos w=1u l=2u $ replica of the cell cascode at half density
xmh2 hmid ibias level VSS sg13_lv_nmos w=1u l=2u $ replica, second half
xml1 level ibias VSS VSS sg13_lv_nmos w=1u l=20u $ sets the x level near 0.12 V at tt
xcdec ibias VSS cap_cmim w=52u l=52u $ 4 pF, holds the driver supply while the gates switch

* CELL 1
xm1 x1 nref VSS VSS sg13_lv_nmos w=40u l=40u $ unit
xc1 y1 ibias x1 VSS sg13_lv_nmos w=1u l=2u $ lower cascode, same density as the replica
xs1 out1 g1 y1 VSS sg13_lv_nmos w=4u l=0.5u $ upper cascode and switch, about 0.1 V less vgs than xc1
xd1 z1 g1b y1 VSS sg13_lv_nmos w=4u l=0.5u $ dump switch, same as xs1
xpz1 z1 z1 dump VDD sg13_lv_pmos w=10u l=10u $ drops the dump drain toward the summing node voltage

* CELL 2
xm2a x2 nref s2a VSS sg13_lv_nmos w=40u l=40u $ four units in series for a quarter of iref
xm2b s2a nref s2b VSS sg13_lv_nmos w=40u l=40u $ unit
xm2c s2b nref s2c VSS sg13_lv_nmos w=40u l=40u $ unit
xm2d s2c nref VSS VSS sg13_lv_nmos w=40u l=40u $ unit
xc2a y2 ibias c2a VSS sg13_lv_nmos w=1u l=2u $ four cascode units in series for a quarter current
xc2b c2a ibias c2b VSS sg13_lv_nmos w=1u l=2u $ cascode unit
xc2c c2b ibias c2c VSS sg13_lv_nmos w=1u l=2u $ cascode unit
xc2d c2c ibias x2 VSS sg13_lv_nmos w=1u l=2u $ cascode unit
xs2 out2 g2 y2 VSS sg13_lv_nmos w=2u l=0.5u $ half of xs1 for more cascode headroom at 0.25 uA
xd2 z2 g2b y2 VSS sg13_lv_nmos w=2u l=0.5u $ dump switch, same as xs2
xpz2 z2 z2 dump VDD sg13_lv_pmos w=10u l=40u $ dump drop at 0.25 uA

* RESET INVERTER
xmrp rstb rst VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, not timing critical
xmrn rstb rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum

* DRIVERS
* The pull-ups are NMOS driven by the full-swing complement, because a PMOS with only
* the cascode level as supply would barely turn on at slow_cold.
xu1a ibias b u1 VSS sg13_lv_nmos w=0.5u l=0.13u $ small, limits crowbar charge from the level
xu1b u1 rstb g1 VSS sg13_lv_nmos w=0.5u l=0.13u $ small
xd1a g1 bb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small
xd1b g1 rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small
xu1c ibias bb g1b VSS sg13_lv_nmos w=0.5u l=0.13u $ small
xu1d ibias rst g1b VSS sg13_lv_nmos w=0.5u l=0.13u $ small
xd1c g1b b v1 VSS sg13_lv_nmos w=0.5u l=0.13u $ small
xd1d v1 rstb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small

xu2a ibias bb u2 VSS sg13_lv_nmos w=0.5u l=0.13u $ small
xu2b u2 rstb g2 VSS sg13_lv_nmos w=0.5u l=0.13u $ small
xd2a g2 b VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small
xd2b g2 rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small
xu2c ibias b g2b VSS sg13_lv_nmos w=0.5u l=0.13u $ small
xu2d ibias rst g2b VSS sg13_lv_nmos w=0.5u l=0.13u $ small
xd2c g2b bb v2 VSS sg13_lv_nmos w=0.5u l=0.13u $ small
xd2d v2 rstb VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small
.ends dac
