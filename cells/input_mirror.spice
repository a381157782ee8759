* input_mirror
.subckt input_mirror VDD VSS in out dump rst ibias

* MIRROR
* Both sides are cascoded from one gate line so that the two 40u/40u devices
* see the same Vsd. A plain diode input costs about 2.5 % at 1 uA.
xdiode inputdrain in VDD VDD sg13_lv_pmos w=40u l=40u   ; W/L 1 at L = 40 um for flicker noise and matching
xdiodecasc in casc inputdrain VDD sg13_lv_pmos w=20u l=2u ; wide and short, weak inversion for a low Vsg
xsource outputdrain in VDD VDD sg13_lv_pmos w=40u l=40u ; same as the diode
xsourcecasc steer casc outputdrain VDD sg13_lv_pmos w=20u l=2u ; same as the input cascode

* DARK CANCEL
* The sink hangs on the output drain, below the cascode, so that the summing
* node swing never reaches it. Its cascode copies the diode Vds onto the sink.
xstack ibias ibias cancelgate VSS sg13_lv_nmos w=2u l=40u ; same as the sink cascode
xcanceldiode cancelgate cancelgate VSS VSS sg13_lv_nmos w=2u l=40u ; same as the dark diode in input_stage
xcancelcasc outputdrain ibias cancelnode VSS sg13_lv_nmos w=2u l=40u ; same as the stack
xcancel cancelnode cancelgate VSS VSS sg13_lv_nmos w=2u l=40u ; same as the dark sink in input_stage

* CASCODE BIAS
xcascfeed casc cancelgate VSS VSS sg13_lv_nmos w=2u l=40u ; 1:1 copy of the cancel diode
xcascbias casc casc VDD VDD sg13_lv_pmos w=4u l=80u     ; Vsg about 0.2 V above the cascodes, so the 40u/40u pair keeps 0.15 to 0.25 V

* STEERING
xinvp rst_n rst VDD VDD sg13_lv_pmos w=1u l=1u          ; drives gate capacitance only
xinvn rst_n rst VSS VSS sg13_lv_nmos w=1u l=2u          ; long to cut leakage at ff 85 C
xpassn out rst_n steer VSS sg13_lv_nmos w=1u l=0.13u    ; small gate, its tunnelling current lands on out
xpassp out rst steer VDD sg13_lv_pmos w=1u l=0.13u      ; carries the pass near 0.73 V, where the NMOS runs out of Vgs
xdump dump rst_n steer VDD sg13_lv_pmos w=1u l=0.13u    ; small gate on the steering node
.ends input_mirror
