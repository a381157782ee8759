.subckt input_mirror VDD VSS in out dump rst ibias dark

; MIRROR
; Each side is nine 10u/10u units, three stacks of three in parallel, for a common-centroid
; array with dummies. Both sides are cascoded from one gate line so that they see the same Vsd.
xdiode_1_1 diode_1_1 in VDD VDD sg13_lv_pmos w=10u l=10u                      ; W/L 1 at L = 30 um, 900 um2 a side for flicker noise against gate current
xdiode_1_2 diode_1_2 in diode_1_1 VDD sg13_lv_pmos w=10u l=10u
xdiode_1_3 inputdrain in diode_1_2 VDD sg13_lv_pmos w=10u l=10u
xdiode_2_1 diode_2_1 in VDD VDD sg13_lv_pmos w=10u l=10u
xdiode_2_2 diode_2_2 in diode_2_1 VDD sg13_lv_pmos w=10u l=10u
xdiode_2_3 inputdrain in diode_2_2 VDD sg13_lv_pmos w=10u l=10u
xdiode_3_1 diode_3_1 in VDD VDD sg13_lv_pmos w=10u l=10u
xdiode_3_2 diode_3_2 in diode_3_1 VDD sg13_lv_pmos w=10u l=10u
xdiode_3_3 inputdrain in diode_3_2 VDD sg13_lv_pmos w=10u l=10u
xsource_1_1 source_1_1 in VDD VDD sg13_lv_pmos w=10u l=10u                    ; same as the diode side
xsource_1_2 source_1_2 in source_1_1 VDD sg13_lv_pmos w=10u l=10u
xsource_1_3 outputdrain in source_1_2 VDD sg13_lv_pmos w=10u l=10u
xsource_2_1 source_2_1 in VDD VDD sg13_lv_pmos w=10u l=10u
xsource_2_2 source_2_2 in source_2_1 VDD sg13_lv_pmos w=10u l=10u
xsource_2_3 outputdrain in source_2_2 VDD sg13_lv_pmos w=10u l=10u
xsource_3_1 source_3_1 in VDD VDD sg13_lv_pmos w=10u l=10u
xsource_3_2 source_3_2 in source_3_1 VDD sg13_lv_pmos w=10u l=10u
xsource_3_3 outputdrain in source_3_2 VDD sg13_lv_pmos w=10u l=10u
xdiodecascode in cascode inputdrain VDD sg13_lv_pmos w=20u l=2u ng=2          ; wide and short, weak inversion for a low Vsg
xsourcecascode steer cascode outputdrain VDD sg13_lv_pmos w=20u l=2u ng=2     ; same as the input cascode

; DARK CANCEL
; The sink shares the dark line of input_stage and hangs on the output drain, below the
; cascode, so that the summing node swing never reaches it. The local chain runs at the
; dark diode's density, so its cascode holds the sink's drain at the level of iin.
xcancel_1 cancelnode dark cancelsink_1 VSS sg13_lv_nmos w=4u l=10u ng=2       ; matched to the dark sink, 25 nA
xcancel_2 cancelsink_1 dark cancelsink_2 VSS sg13_lv_nmos w=4u l=10u ng=2
xcancel_3 cancelsink_2 dark cancelsink_3 VSS sg13_lv_nmos w=4u l=10u ng=2
xcancel_4 cancelsink_3 dark VSS VSS sg13_lv_nmos w=4u l=10u ng=2
xcancelcascode outputdrain ibias cancelnode VSS sg13_lv_nmos w=2u l=10u       ; one cascode unit
xstack ibias ibias cancelgate VSS sg13_lv_nmos w=8u l=10u ng=4                ; four cascode units at 0.1 uA
xcanceldiode_1 cancelgate cancelgate canceldiode_1 VSS sg13_lv_nmos w=16u l=10u ng=8 ; as the dark diode in input_stage
xcanceldiode_2 canceldiode_1 cancelgate canceldiode_2 VSS sg13_lv_nmos w=16u l=10u ng=8
xcanceldiode_3 canceldiode_2 cancelgate canceldiode_3 VSS sg13_lv_nmos w=16u l=10u ng=8
xcanceldiode_4 canceldiode_3 cancelgate VSS VSS sg13_lv_nmos w=16u l=10u ng=8

; CASCODE BIAS
xcascodefeed_1 cascode cancelgate cascodefeed_1 VSS sg13_lv_nmos w=16u l=10u ng=8 ; copy of the local diode, 0.1 uA
xcascodefeed_2 cascodefeed_1 cancelgate cascodefeed_2 VSS sg13_lv_nmos w=16u l=10u ng=8
xcascodefeed_3 cascodefeed_2 cancelgate cascodefeed_3 VSS sg13_lv_nmos w=16u l=10u ng=8
xcascodefeed_4 cascodefeed_3 cancelgate VSS VSS sg13_lv_nmos w=16u l=10u ng=8
xcascodebias_1 cascodebias_1 cascode VDD VDD sg13_lv_pmos w=4u l=10u          ; 4u/80u, Vsg about 0.2 V above the cascodes
xcascodebias_2 cascodebias_2 cascode cascodebias_1 VDD sg13_lv_pmos w=4u l=10u
xcascodebias_3 cascodebias_3 cascode cascodebias_2 VDD sg13_lv_pmos w=4u l=10u
xcascodebias_4 cascodebias_4 cascode cascodebias_3 VDD sg13_lv_pmos w=4u l=10u
xcascodebias_5 cascodebias_5 cascode cascodebias_4 VDD sg13_lv_pmos w=4u l=10u
xcascodebias_6 cascodebias_6 cascode cascodebias_5 VDD sg13_lv_pmos w=4u l=10u
xcascodebias_7 cascodebias_7 cascode cascodebias_6 VDD sg13_lv_pmos w=4u l=10u
xcascodebias_8 cascode cascode cascodebias_7 VDD sg13_lv_pmos w=4u l=10u

; STEERING
xinverterp rst_n rst VDD VDD sg13_lv_pmos w=1u l=1u                           ; drives gate capacitance only
xinvertern rst_n rst VSS VSS sg13_lv_nmos w=1u l=2u                           ; long to cut leakage at ff 85 C
xpassn out rst_n steer VSS sg13_lv_nmos w=1u l=0.13u                          ; small gate, its tunnelling current lands on out
xpassp out rst steer VDD sg13_lv_pmos w=1u l=0.13u                            ; carries the pass near 0.73 V, where the NMOS runs out of Vgs
xdump dump rst_n steer VDD sg13_lv_pmos w=1u l=0.13u                          ; small gate on the steering node
.ends input_mirror
