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
xra1 reference_drain line reference_a1 VSS sg13_lv_nmos w=10u l=10u
xra2 reference_a1 line reference_a2 VSS sg13_lv_nmos w=10u l=10u
xra3 reference_a2 line reference_a3 VSS sg13_lv_nmos w=10u l=10u
xra4 reference_a3 line VSS VSS sg13_lv_nmos w=10u l=10u
xrb1 reference_drain line reference_b1 VSS sg13_lv_nmos w=10u l=10u
xrb2 reference_b1 line reference_b2 VSS sg13_lv_nmos w=10u l=10u
xrb3 reference_b2 line reference_b3 VSS sg13_lv_nmos w=10u l=10u
xrb4 reference_b3 line VSS VSS sg13_lv_nmos w=10u l=10u
xrc1 reference_drain line reference_c1 VSS sg13_lv_nmos w=10u l=10u
xrc2 reference_c1 line reference_c2 VSS sg13_lv_nmos w=10u l=10u
xrc3 reference_c2 line reference_c3 VSS sg13_lv_nmos w=10u l=10u
xrc4 reference_c3 line VSS VSS sg13_lv_nmos w=10u l=10u
xrd1 reference_drain line reference_d1 VSS sg13_lv_nmos w=10u l=10u
xrd2 reference_d1 line reference_d2 VSS sg13_lv_nmos w=10u l=10u
xrd3 reference_d2 line reference_d3 VSS sg13_lv_nmos w=10u l=10u
xrd4 reference_d3 line VSS VSS sg13_lv_nmos w=10u l=10u
* weak inversion, low gate level for the servo's output swing
xrcas iref reference_cascode reference_drain VSS sg13_lv_nmos w=20u l=1u ng=2
* lifts the pin 0.19 to 0.33 V above the line, so the cascode stays saturated
xfol VDD iref buffer VSS sg13_lv_nmos w=20u l=10u ng=2
* 2 x 5.4 pF on the pin
xcp1 iref VSS cap_cmim w=60u l=60u
xcp2 iref VSS cap_cmim w=60u l=60u

* DRAIN SERVO
* Holds the reference drain at out1's drain, where a unit gains 0.13 % of current per mV.
* Both inputs sit near 0.12 V, so the input pair is PMOS with its well on VDD.
* 100 um2 for offset
xsa servo_diode cell1_units servo_tail VDD sg13_lv_pmos w=10u l=10u
xsb servo_out reference_drain servo_tail VDD sg13_lv_pmos w=10u l=10u
* Each load is three stacks of three 1u/10u, W/L 1/10, so its Vgs sits near the cascode's
* gate level and the systematic offset stays below 0.3 mV.
xsca1 servo_diode servo_diode servo_load_a1 VSS sg13_lv_nmos w=1u l=10u
xsca2 servo_load_a1 servo_diode servo_load_a2 VSS sg13_lv_nmos w=1u l=10u
xsca3 servo_load_a2 servo_diode VSS VSS sg13_lv_nmos w=1u l=10u
xscb1 servo_diode servo_diode servo_load_b1 VSS sg13_lv_nmos w=1u l=10u
xscb2 servo_load_b1 servo_diode servo_load_b2 VSS sg13_lv_nmos w=1u l=10u
xscb3 servo_load_b2 servo_diode VSS VSS sg13_lv_nmos w=1u l=10u
xscc1 servo_diode servo_diode servo_load_c1 VSS sg13_lv_nmos w=1u l=10u
xscc2 servo_load_c1 servo_diode servo_load_c2 VSS sg13_lv_nmos w=1u l=10u
xscc3 servo_load_c2 servo_diode VSS VSS sg13_lv_nmos w=1u l=10u
xsda1 servo_out servo_diode servo_mirror_a1 VSS sg13_lv_nmos w=1u l=10u
xsda2 servo_mirror_a1 servo_diode servo_mirror_a2 VSS sg13_lv_nmos w=1u l=10u
xsda3 servo_mirror_a2 servo_diode VSS VSS sg13_lv_nmos w=1u l=10u
xsdb1 servo_out servo_diode servo_mirror_b1 VSS sg13_lv_nmos w=1u l=10u
xsdb2 servo_mirror_b1 servo_diode servo_mirror_b2 VSS sg13_lv_nmos w=1u l=10u
xsdb3 servo_mirror_b2 servo_diode VSS VSS sg13_lv_nmos w=1u l=10u
xsdc1 servo_out servo_diode servo_mirror_c1 VSS sg13_lv_nmos w=1u l=10u
xsdc2 servo_mirror_c1 servo_diode servo_mirror_c2 VSS sg13_lv_nmos w=1u l=10u
xsdc3 servo_mirror_c2 servo_diode VSS VSS sg13_lv_nmos w=1u l=10u
* 2.4 pF, dominant pole of the servo loop
xcomp servo_out VSS cap_cmim w=40u l=40u

* START-UP
* Until the servo has a tail current the reference cascode is off and the pin rises. This
* device then lifts the cascode gate. In operation its Vgs is near -0.07 V.
xsu VDD line servo_out VSS sg13_lv_nmos w=0.3u l=10u

* CASCODE LEVEL
* The bottom device works at the edge of saturation, so the level node sits a few
* thermal voltages above VSS and the cell x nodes follow it at every corner.
* replica of the cell cascode at half density
xmh1 cascode_level cascode_level replica_middle VSS sg13_lv_nmos w=1u l=2u
xmh2 replica_middle cascode_level level VSS sg13_lv_nmos w=1u l=2u
* two in series set the x level near 0.12 V
xml1 level cascode_level level_middle VSS sg13_lv_nmos w=1u l=10u
xml2 level_middle cascode_level VSS VSS sg13_lv_nmos w=1u l=10u
* 4 pF, holds the driver supply while the gates switch
xcdec cascode_level VSS cap_cmim w=52u l=52u

* CELL 1
xua1 cell1_units line cell1_a1 VSS sg13_lv_nmos w=10u l=10u
xua2 cell1_a1 line cell1_a2 VSS sg13_lv_nmos w=10u l=10u
xua3 cell1_a2 line cell1_a3 VSS sg13_lv_nmos w=10u l=10u
xua4 cell1_a3 line VSS VSS sg13_lv_nmos w=10u l=10u
xub1 cell1_units line cell1_b1 VSS sg13_lv_nmos w=10u l=10u
xub2 cell1_b1 line cell1_b2 VSS sg13_lv_nmos w=10u l=10u
xub3 cell1_b2 line cell1_b3 VSS sg13_lv_nmos w=10u l=10u
xub4 cell1_b3 line VSS VSS sg13_lv_nmos w=10u l=10u
xuc1 cell1_units line cell1_c1 VSS sg13_lv_nmos w=10u l=10u
xuc2 cell1_c1 line cell1_c2 VSS sg13_lv_nmos w=10u l=10u
xuc3 cell1_c2 line cell1_c3 VSS sg13_lv_nmos w=10u l=10u
xuc4 cell1_c3 line VSS VSS sg13_lv_nmos w=10u l=10u
xud1 cell1_units line cell1_d1 VSS sg13_lv_nmos w=10u l=10u
xud2 cell1_d1 line cell1_d2 VSS sg13_lv_nmos w=10u l=10u
xud3 cell1_d2 line cell1_d3 VSS sg13_lv_nmos w=10u l=10u
xud4 cell1_d3 line VSS VSS sg13_lv_nmos w=10u l=10u
* lower cascode, same density as the replica
xc1 cell1_switch cascode_level cell1_units VSS sg13_lv_nmos w=1u l=2u
* upper cascode and switch, about 0.1 V less vgs than xc1
xs1 out1 cell1_gate cell1_switch VSS sg13_lv_nmos w=4u l=0.5u
* dump switch, same as xs1
xd1 cell1_dump cell1_dump_gate cell1_switch VSS sg13_lv_nmos w=4u l=0.5u
* drops the dump drain toward the summing node voltage
xpz1 cell1_dump cell1_dump dump VDD sg13_lv_pmos w=10u l=10u

* CELL 2
xwa1 cell2_units line cell2_a1 VSS sg13_lv_nmos w=10u l=10u
xwa2 cell2_a1 line cell2_a2 VSS sg13_lv_nmos w=10u l=10u
xwa3 cell2_a2 line cell2_a3 VSS sg13_lv_nmos w=10u l=10u
xwa4 cell2_a3 line VSS VSS sg13_lv_nmos w=10u l=10u
* four cascode units in series for a quarter current
xc2a cell2_switch cascode_level cell2_cascode1 VSS sg13_lv_nmos w=1u l=2u
xc2b cell2_cascode1 cascode_level cell2_cascode2 VSS sg13_lv_nmos w=1u l=2u
xc2c cell2_cascode2 cascode_level cell2_cascode3 VSS sg13_lv_nmos w=1u l=2u
xc2d cell2_cascode3 cascode_level cell2_units VSS sg13_lv_nmos w=1u l=2u
* half of xs1 for more cascode headroom at 0.25 uA
xs2 out2 cell2_gate cell2_switch VSS sg13_lv_nmos w=2u l=0.5u
* dump switch, same as xs2
xd2 cell2_dump cell2_dump_gate cell2_switch VSS sg13_lv_nmos w=2u l=0.5u
* four in series drop the dump drain at 0.25 uA
xpz2a cell2_dump cell2_dump cell2_dump1 VDD sg13_lv_pmos w=10u l=10u
xpz2b cell2_dump1 cell2_dump cell2_dump2 VDD sg13_lv_pmos w=10u l=10u
xpz2c cell2_dump2 cell2_dump cell2_dump3 VDD sg13_lv_pmos w=10u l=10u
xpz2d cell2_dump3 cell2_dump dump VDD sg13_lv_pmos w=10u l=10u

* HALF OF CELL 2
* ID2/2 for the second summing node, sourced by the bias tree's PMOS mirror. Eight units
* and eight cascodes in series, so it is half of cell 2 at the same drain level.
xha1 half_units line half_a1 VSS sg13_lv_nmos w=10u l=10u
xha2 half_a1 line half_a2 VSS sg13_lv_nmos w=10u l=10u
xha3 half_a2 line half_a3 VSS sg13_lv_nmos w=10u l=10u
xha4 half_a3 line half_a4 VSS sg13_lv_nmos w=10u l=10u
xha5 half_a4 line half_a5 VSS sg13_lv_nmos w=10u l=10u
xha6 half_a5 line half_a6 VSS sg13_lv_nmos w=10u l=10u
xha7 half_a6 line half_a7 VSS sg13_lv_nmos w=10u l=10u
xha8 half_a7 line VSS VSS sg13_lv_nmos w=10u l=10u
xc3a half cascode_level half_cascode1 VSS sg13_lv_nmos w=1u l=2u
xc3b half_cascode1 cascode_level half_cascode2 VSS sg13_lv_nmos w=1u l=2u
xc3c half_cascode2 cascode_level half_cascode3 VSS sg13_lv_nmos w=1u l=2u
xc3d half_cascode3 cascode_level half_cascode4 VSS sg13_lv_nmos w=1u l=2u
xc3e half_cascode4 cascode_level half_cascode5 VSS sg13_lv_nmos w=1u l=2u
xc3f half_cascode5 cascode_level half_cascode6 VSS sg13_lv_nmos w=1u l=2u
xc3g half_cascode6 cascode_level half_cascode7 VSS sg13_lv_nmos w=1u l=2u
xc3h half_cascode7 cascode_level half_units VSS sg13_lv_nmos w=1u l=2u

* DUMMIES
* Four inside the grid and 32 in the ring, every terminal on VSS.
xdummy1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy3 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy4 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy5 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy6 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy7 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy8 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy9 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy10 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy11 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy12 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy13 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy14 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy15 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy16 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy17 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy18 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy19 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy20 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy21 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy22 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy23 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy24 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy25 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy26 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy27 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy28 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy29 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy30 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy31 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy32 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy33 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy34 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy35 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u
xdummy36 VSS VSS VSS VSS sg13_lv_nmos w=10u l=10u

* RESET INVERTER
xmrp rst_n rst VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmrn rst_n rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* DRIVERS
* The pull-ups are NMOS driven by the full-swing complement, because a PMOS with only
* the cascode level as supply would barely turn on at slow_cold.
* small, limits crowbar charge from the level
xu1a cascode_level b cell1_pullup VSS sg13_lv_nmos w=0.5u l=0.13u
xu1b cell1_pullup rst_n cell1_gate VSS sg13_lv_nmos w=0.5u l=0.13u
xd1a cell1_gate b_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xd1b cell1_gate rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xu1c cascode_level b_n cell1_dump_gate VSS sg13_lv_nmos w=0.5u l=0.13u
xu1d cascode_level rst cell1_dump_gate VSS sg13_lv_nmos w=0.5u l=0.13u
xd1c cell1_dump_gate b cell1_pulldown VSS sg13_lv_nmos w=0.5u l=0.13u
xd1d cell1_pulldown rst_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

xu2a cascode_level b_n cell2_pullup VSS sg13_lv_nmos w=0.5u l=0.13u
xu2b cell2_pullup rst_n cell2_gate VSS sg13_lv_nmos w=0.5u l=0.13u
xd2a cell2_gate b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xd2b cell2_gate rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xu2c cascode_level b cell2_dump_gate VSS sg13_lv_nmos w=0.5u l=0.13u
xu2d cascode_level rst cell2_dump_gate VSS sg13_lv_nmos w=0.5u l=0.13u
xd2c cell2_dump_gate b_n cell2_pulldown VSS sg13_lv_nmos w=0.5u l=0.13u
xd2d cell2_pulldown rst_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends dac
