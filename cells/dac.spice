* dac
.subckt dac VDD VSS iref buffer line servo_out reference_cascode out1 out2 dump b b_n rst cascode_level servo_tail half

* UNIT ARRAY
* Every current device is built from 10u/10u units on the line, four in series for
* 0.25 uA. The reference and out1 hold four such stacks each, out2 one, and the half
* stack for ID2/2 eight units in series. The 44 units and four dummies fill a 6 x 8
* grid inside a ring of dummies. Each group takes cells in pairs placed symmetrically
* about the centre (reference and out1 interleaved as a checkerboard, out2 and the half
* stack on the two middle rows), so every group has its centroid at the centre.

* REFERENCE
* The pin carries the loop's dominant pole. A follower from the pin drives the line and
* its gate current, and the drain servo works on the reference cascode, not on the line.
xra1 rdrain line ra1 VSS sg13_lv_nmos w=10u l=10u
xra2 ra1 line ra2 VSS sg13_lv_nmos w=10u l=10u
xra3 ra2 line ra3 VSS sg13_lv_nmos w=10u l=10u
xra4 ra3 line VSS VSS sg13_lv_nmos w=10u l=10u
xrb1 rdrain line rb1 VSS sg13_lv_nmos w=10u l=10u
xrb2 rb1 line rb2 VSS sg13_lv_nmos w=10u l=10u
xrb3 rb2 line rb3 VSS sg13_lv_nmos w=10u l=10u
xrb4 rb3 line VSS VSS sg13_lv_nmos w=10u l=10u
xrc1 rdrain line rc1 VSS sg13_lv_nmos w=10u l=10u
xrc2 rc1 line rc2 VSS sg13_lv_nmos w=10u l=10u
xrc3 rc2 line rc3 VSS sg13_lv_nmos w=10u l=10u
xrc4 rc3 line VSS VSS sg13_lv_nmos w=10u l=10u
xrd1 rdrain line rd1 VSS sg13_lv_nmos w=10u l=10u
xrd2 rd1 line rd2 VSS sg13_lv_nmos w=10u l=10u
xrd3 rd2 line rd3 VSS sg13_lv_nmos w=10u l=10u
xrd4 rd3 line VSS VSS sg13_lv_nmos w=10u l=10u
xrcas iref reference_cascode rdrain VSS sg13_lv_nmos w=20u l=1u ng=2 $ weak inversion, low gate level for the servo's output swing
xfol VDD iref buffer VSS sg13_lv_nmos w=20u l=10u ng=2 $ lifts the pin 0.19 to 0.33 V above the line, so the cascode stays saturated
xcp1 iref VSS cap_cmim w=60u l=60u                  $ 2 x 5.4 pF on the pin
xcp2 iref VSS cap_cmim w=60u l=60u

* DRAIN SERVO
* Holds the reference drain at out1's drain, where a unit gains 0.13 % of current per mV.
* Both inputs sit near 0.12 V, so the input pair is PMOS with its well on VDD.
xsa sd x1 servo_tail VDD sg13_lv_pmos w=10u l=10u   $ 100 um2 for offset
xsb servo_out rdrain servo_tail VDD sg13_lv_pmos w=10u l=10u
* Each load is three stacks of three 1u/10u, W/L 1/10, so its Vgs sits near the cascode's
* gate level and the systematic offset stays below 0.3 mV.
xsca1 sd sd sca1 VSS sg13_lv_nmos w=1u l=10u
xsca2 sca1 sd sca2 VSS sg13_lv_nmos w=1u l=10u
xsca3 sca2 sd VSS VSS sg13_lv_nmos w=1u l=10u
xscb1 sd sd scb1 VSS sg13_lv_nmos w=1u l=10u
xscb2 scb1 sd scb2 VSS sg13_lv_nmos w=1u l=10u
xscb3 scb2 sd VSS VSS sg13_lv_nmos w=1u l=10u
xscc1 sd sd scc1 VSS sg13_lv_nmos w=1u l=10u
xscc2 scc1 sd scc2 VSS sg13_lv_nmos w=1u l=10u
xscc3 scc2 sd VSS VSS sg13_lv_nmos w=1u l=10u
xsda1 servo_out sd sda1 VSS sg13_lv_nmos w=1u l=10u
xsda2 sda1 sd sda2 VSS sg13_lv_nmos w=1u l=10u
xsda3 sda2 sd VSS VSS sg13_lv_nmos w=1u l=10u
xsdb1 servo_out sd sdb1 VSS sg13_lv_nmos w=1u l=10u
xsdb2 sdb1 sd sdb2 VSS sg13_lv_nmos w=1u l=10u
xsdb3 sdb2 sd VSS VSS sg13_lv_nmos w=1u l=10u
xsdc1 servo_out sd sdc1 VSS sg13_lv_nmos w=1u l=10u
xsdc2 sdc1 sd sdc2 VSS sg13_lv_nmos w=1u l=10u
xsdc3 sdc2 sd VSS VSS sg13_lv_nmos w=1u l=10u
xcomp servo_out VSS cap_cmim w=40u l=40u             $ 2.4 pF, dominant pole of the servo loop

* START-UP
* Until the servo has a tail current the reference cascode is off and the pin rises. This
* device then lifts the cascode gate. In operation its Vgs is near -0.07 V.
xsu VDD line servo_out VSS sg13_lv_nmos w=0.3u l=10u

* CASCODE LEVEL
* The bottom device works at the edge of saturation, so the level node sits a few
* thermal voltages above VSS and the cell x nodes follow it at every corner.
xmh1 cascode_level cascode_level hmid VSS sg13_lv_nmos w=1u l=2u $ replica of the cell cascode at half density
xmh2 hmid cascode_level level VSS sg13_lv_nmos w=1u l=2u
xml1 level cascode_level lmid VSS sg13_lv_nmos w=1u l=10u $ two in series set the x level near 0.12 V
xml2 lmid cascode_level VSS VSS sg13_lv_nmos w=1u l=10u
xcdec cascode_level VSS cap_cmim w=52u l=52u        $ 4 pF, holds the driver supply while the gates switch

* CELL 1
xua1 x1 line ua1 VSS sg13_lv_nmos w=10u l=10u
xua2 ua1 line ua2 VSS sg13_lv_nmos w=10u l=10u
xua3 ua2 line ua3 VSS sg13_lv_nmos w=10u l=10u
xua4 ua3 line VSS VSS sg13_lv_nmos w=10u l=10u
xub1 x1 line ub1 VSS sg13_lv_nmos w=10u l=10u
xub2 ub1 line ub2 VSS sg13_lv_nmos w=10u l=10u
xub3 ub2 line ub3 VSS sg13_lv_nmos w=10u l=10u
xub4 ub3 line VSS VSS sg13_lv_nmos w=10u l=10u
xuc1 x1 line uc1 VSS sg13_lv_nmos w=10u l=10u
xuc2 uc1 line uc2 VSS sg13_lv_nmos w=10u l=10u
xuc3 uc2 line uc3 VSS sg13_lv_nmos w=10u l=10u
xuc4 uc3 line VSS VSS sg13_lv_nmos w=10u l=10u
xud1 x1 line ud1 VSS sg13_lv_nmos w=10u l=10u
xud2 ud1 line ud2 VSS sg13_lv_nmos w=10u l=10u
xud3 ud2 line ud3 VSS sg13_lv_nmos w=10u l=10u
xud4 ud3 line VSS VSS sg13_lv_nmos w=10u l=10u
xc1 y1 cascode_level x1 VSS sg13_lv_nmos w=1u l=2u  $ lower cascode, same density as the replica
xs1 out1 g1 y1 VSS sg13_lv_nmos w=4u l=0.5u        $ upper cascode and switch, about 0.1 V less vgs than xc1
xd1 z1 g1b y1 VSS sg13_lv_nmos w=4u l=0.5u         $ dump switch, same as xs1
xpz1 z1 z1 dump VDD sg13_lv_pmos w=10u l=10u        $ drops the dump drain toward the summing node voltage

* CELL 2
xwa1 x2 line wa1 VSS sg13_lv_nmos w=10u l=10u
xwa2 wa1 line wa2 VSS sg13_lv_nmos w=10u l=10u
xwa3 wa2 line wa3 VSS sg13_lv_nmos w=10u l=10u
xwa4 wa3 line VSS VSS sg13_lv_nmos w=10u l=10u
xc2a y2 cascode_level c2a VSS sg13_lv_nmos w=1u l=2u $ four cascode units in series for a quarter current
xc2b c2a cascode_level c2b VSS sg13_lv_nmos w=1u l=2u
xc2c c2b cascode_level c2c VSS sg13_lv_nmos w=1u l=2u
xc2d c2c cascode_level x2 VSS sg13_lv_nmos w=1u l=2u
xs2 out2 g2 y2 VSS sg13_lv_nmos w=2u l=0.5u        $ half of xs1 for more cascode headroom at 0.25 uA
xd2 z2 g2b y2 VSS sg13_lv_nmos w=2u l=0.5u         $ dump switch, same as xs2
xpz2a z2 z2 pz2a VDD sg13_lv_pmos w=10u l=10u       $ four in series drop the dump drain at 0.25 uA
xpz2b pz2a z2 pz2b VDD sg13_lv_pmos w=10u l=10u
xpz2c pz2b z2 pz2c VDD sg13_lv_pmos w=10u l=10u
xpz2d pz2c z2 dump VDD sg13_lv_pmos w=10u l=10u

* HALF OF CELL 2
* ID2/2 for the second summing node, sourced by the bias tree's PMOS mirror. Eight units
* and eight cascodes in series, so it is half of cell 2 at the same drain level.
xha1 x3 line ha1 VSS sg13_lv_nmos w=10u l=10u
xha2 ha1 line ha2 VSS sg13_lv_nmos w=10u l=10u
xha3 ha2 line ha3 VSS sg13_lv_nmos w=10u l=10u
xha4 ha3 line ha4 VSS sg13_lv_nmos w=10u l=10u
xha5 ha4 line ha5 VSS sg13_lv_nmos w=10u l=10u
xha6 ha5 line ha6 VSS sg13_lv_nmos w=10u l=10u
xha7 ha6 line ha7 VSS sg13_lv_nmos w=10u l=10u
xha8 ha7 line VSS VSS sg13_lv_nmos w=10u l=10u
xc3a half cascode_level c3a VSS sg13_lv_nmos w=1u l=2u
xc3b c3a cascode_level c3b VSS sg13_lv_nmos w=1u l=2u
xc3c c3b cascode_level c3c VSS sg13_lv_nmos w=1u l=2u
xc3d c3c cascode_level c3d VSS sg13_lv_nmos w=1u l=2u
xc3e c3d cascode_level c3e VSS sg13_lv_nmos w=1u l=2u
xc3f c3e cascode_level c3f VSS sg13_lv_nmos w=1u l=2u
xc3g c3f cascode_level c3g VSS sg13_lv_nmos w=1u l=2u
xc3h c3g cascode_level x3 VSS sg13_lv_nmos w=1u l=2u

* RESET INVERTER
xmrp rstb rst VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmrn rstb rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* DRIVERS
* The pull-ups are NMOS driven by the full-swing complement, because a PMOS with only
* the cascode level as supply would barely turn on at slow_cold.
xu1a cascode_level b u1 VSS sg13_lv_nmos w=0.5u l=0.13u $ small, limits crowbar charge from the level
xu1b u1 rstb g1 VSS sg13_lv_nmos w=0.5u l=0.13u
xd1a g1 b_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xd1b g1 rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xu1c cascode_level b_n g1b VSS sg13_lv_nmos w=0.5u l=0.13u
xu1d cascode_level rst g1b VSS sg13_lv_nmos w=0.5u l=0.13u
xd1c g1b b v1 VSS sg13_lv_nmos w=0.5u l=0.13u
xd1d v1 rstb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

xu2a cascode_level b_n u2 VSS sg13_lv_nmos w=0.5u l=0.13u
xu2b u2 rstb g2 VSS sg13_lv_nmos w=0.5u l=0.13u
xd2a g2 b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xd2b g2 rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xu2c cascode_level b g2b VSS sg13_lv_nmos w=0.5u l=0.13u
xu2d cascode_level rst g2b VSS sg13_lv_nmos w=0.5u l=0.13u
xd2c g2b b_n v2 VSS sg13_lv_nmos w=0.5u l=0.13u
xd2d v2 rstb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends dac
