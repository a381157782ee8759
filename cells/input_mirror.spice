* input_mirror
.subckt input_mirror VDD VSS in out dump rst ibias dark

* MIRROR
* Each side is three parallel stacks of three 10u/10u units, both sides cascoded from one
* gate line so that they see the same Vsd.
xdiode1_1 inputdrain in diode1_1 VDD sg13_lv_pmos w=10u l=10u $ 30u/30u a side, flicker noise against gate current
xdiode1_2 diode1_1 in diode1_2 VDD sg13_lv_pmos w=10u l=10u
xdiode1_3 diode1_2 in VDD VDD sg13_lv_pmos w=10u l=10u
xdiode2_1 inputdrain in diode2_1 VDD sg13_lv_pmos w=10u l=10u
xdiode2_2 diode2_1 in diode2_2 VDD sg13_lv_pmos w=10u l=10u
xdiode2_3 diode2_2 in VDD VDD sg13_lv_pmos w=10u l=10u
xdiode3_1 inputdrain in diode3_1 VDD sg13_lv_pmos w=10u l=10u
xdiode3_2 diode3_1 in diode3_2 VDD sg13_lv_pmos w=10u l=10u
xdiode3_3 diode3_2 in VDD VDD sg13_lv_pmos w=10u l=10u
xsource1_1 outputdrain in source1_1 VDD sg13_lv_pmos w=10u l=10u $ same as the diode side
xsource1_2 source1_1 in source1_2 VDD sg13_lv_pmos w=10u l=10u
xsource1_3 source1_2 in VDD VDD sg13_lv_pmos w=10u l=10u
xsource2_1 outputdrain in source2_1 VDD sg13_lv_pmos w=10u l=10u
xsource2_2 source2_1 in source2_2 VDD sg13_lv_pmos w=10u l=10u
xsource2_3 source2_2 in VDD VDD sg13_lv_pmos w=10u l=10u
xsource3_1 outputdrain in source3_1 VDD sg13_lv_pmos w=10u l=10u
xsource3_2 source3_1 in source3_2 VDD sg13_lv_pmos w=10u l=10u
xsource3_3 source3_2 in VDD VDD sg13_lv_pmos w=10u l=10u
xdiodecascode in cascode inputdrain VDD sg13_lv_pmos w=20u l=2u ng=2 $ wide and short, weak inversion for a low Vsg
xsourcecascode steer cascode outputdrain VDD sg13_lv_pmos w=20u l=2u ng=2

* DUMMIES
* The mirror pair's 18 units sit in a 3 x 7 grid with three dummies in its middle column,
* inside a ring of dummies. Every dummy terminal is on VDD.
xdummy1 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy2 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy3 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy4 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy5 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy6 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy7 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy8 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy9 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy10 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy11 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy12 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy13 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy14 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy15 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy16 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy17 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy18 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy19 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy20 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy21 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy22 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy23 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy24 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy25 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy26 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u
xdummy27 VDD VDD VDD VDD sg13_lv_pmos w=10u l=10u

* DARK CANCEL
* The sink sits on the dark line of input_stage and hangs on the output drain, below the
* cascode, so that the summing node swing never reaches it. The local chain runs at the
* dark diode's density, so its cascode holds the sink's drain at the level of iin.
xcancel_1 cancelnode dark cancel_1 VSS sg13_lv_nmos w=4u l=10u ng=2 $ matched to the dark sink, 25 nA
xcancel_2 cancel_1 dark cancel_2 VSS sg13_lv_nmos w=4u l=10u ng=2
xcancel_3 cancel_2 dark cancel_3 VSS sg13_lv_nmos w=4u l=10u ng=2
xcancel_4 cancel_3 dark VSS VSS sg13_lv_nmos w=4u l=10u ng=2
xcancelcascode outputdrain ibias cancelnode VSS sg13_lv_nmos w=2u l=10u $ one cascode column
xstack ibias ibias cancelgate VSS sg13_lv_nmos w=16u l=10u ng=8 $ eight cascode columns at 0.2 uA
xcanceldiode_1 cancelgate cancelgate canceldiode_1 VSS sg13_lv_nmos w=32u l=10u ng=16 $ as the dark diode in input_stage
xcanceldiode_2 canceldiode_1 cancelgate canceldiode_2 VSS sg13_lv_nmos w=32u l=10u ng=16
xcanceldiode_3 canceldiode_2 cancelgate canceldiode_3 VSS sg13_lv_nmos w=32u l=10u ng=16
xcanceldiode_4 canceldiode_3 cancelgate VSS VSS sg13_lv_nmos w=32u l=10u ng=16

* CASCODE BIAS
xcascodefeed_1 cascode cancelgate cascodefeed_1 VSS sg13_lv_nmos w=16u l=10u ng=8 $ half the local diode, 0.1 uA
xcascodefeed_2 cascodefeed_1 cancelgate cascodefeed_2 VSS sg13_lv_nmos w=16u l=10u ng=8
xcascodefeed_3 cascodefeed_2 cancelgate cascodefeed_3 VSS sg13_lv_nmos w=16u l=10u ng=8
xcascodefeed_4 cascodefeed_3 cancelgate VSS VSS sg13_lv_nmos w=16u l=10u ng=8
xcascodebias_1 cascode cascode cascodebias_1 VDD sg13_lv_pmos w=4u l=10u $ 4u/80u, Vsg about 0.2 V above the cascodes
xcascodebias_2 cascodebias_1 cascode cascodebias_2 VDD sg13_lv_pmos w=4u l=10u
xcascodebias_3 cascodebias_2 cascode cascodebias_3 VDD sg13_lv_pmos w=4u l=10u
xcascodebias_4 cascodebias_3 cascode cascodebias_4 VDD sg13_lv_pmos w=4u l=10u
xcascodebias_5 cascodebias_4 cascode cascodebias_5 VDD sg13_lv_pmos w=4u l=10u
xcascodebias_6 cascodebias_5 cascode cascodebias_6 VDD sg13_lv_pmos w=4u l=10u
xcascodebias_7 cascodebias_6 cascode cascodebias_7 VDD sg13_lv_pmos w=4u l=10u
xcascodebias_8 cascodebias_7 cascode VDD VDD sg13_lv_pmos w=4u l=10u

* The capacitor returns to VSS, so that the cascodes are on from power-up. The line's own
* 0.1 uA comes from the bias tree, which is up only 15 to 20 us after the supply at slow_cold.
* Until then a line held at VDD left the path dead, the photodiode pulled iin below VSS, and
* the mirror still returned 2.4 times its current at RST release.
xcascodehold cascode VSS cap_cmim w=36.5u l=36.5u $ 2 pF

* STEERING
xinverterp rst_n rst VDD VDD sg13_lv_pmos w=1u l=1u $ drives gate capacitance only
xinvertern rst_n rst VSS VSS sg13_lv_nmos w=1u l=2u $ long to cut leakage at ff 85 C
xpassn out rst_n steer VSS sg13_lv_nmos w=1u l=0.13u $ small gate, its tunnelling current lands on out
xpassp out rst steer VDD sg13_lv_pmos w=1u l=0.13u $ carries the pass near 0.73 V, where the NMOS runs out of Vgs
xdump dump rst_n steer VDD sg13_lv_pmos w=1u l=0.13u $ small gate on the steering node
.ends input_mirror
