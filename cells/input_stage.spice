* input_stage
.subckt input_stage VDD VSS iin out boost gate ibias

* REGULATED CASCODE
xcommon out gate iin VSS sg13_lv_nmos w=10u l=1u        ; weak inversion up to 1 uA, Vdsat stays near 4 Ut
xbooster boost iin VSS VSS sg13_lv_nmos w=2u l=40u      ; narrow and long, holds iin at 0.22 to 0.32 V at 0.1 uA
xload boost loadgate VDD VDD sg13_lv_pmos w=4u l=80u    ; low gm source, keeps the booster gain
xcomp boost VSS cap_cmim w=36.5u l=36.5u                ; 2 pF, sets the unity gain below the iin pole at Iin = 0

* DARK BIAS
* The chain is a copy of the cancel chain in input_mirror. The sink shares the
* booster geometry and current, so iin puts its drain at its own diode's Vgs.
xstack ibias ibias darkgate VSS sg13_lv_nmos w=2u l=40u ; lifts ibias to match the cancel chain
xdarkdiode darkgate darkgate VSS VSS sg13_lv_nmos w=2u l=40u ; booster geometry
xdark iin darkgate VSS VSS sg13_lv_nmos w=2u l=40u      ; 0.1 uA dark bias, booster geometry

* BOOSTER LOAD BIAS
xloadfeed loadgate darkgate VSS VSS sg13_lv_nmos w=2u l=40u ; 1:1 copy of the dark diode
xloaddiode loadgate loadgate VDD VDD sg13_lv_pmos w=4u l=80u ; same as the load
.ends input_stage
