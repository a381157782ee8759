* input_stage
.subckt input_stage VDD VSS iin out boost gate ibias

* REGULATED CASCODE
xcommon out gate iin VSS sg13_lv_nmos w=10u l=1u $ weak inversion up to 1 uA, Vdsat near 4 Ut
xbooster_1 boost iin booster_1 VSS sg13_lv_nmos w=4u l=10u ng=2 $ two dark-diode columns at the diode's density, so iin sits on the dark line's level
xbooster_2 booster_1 iin booster_2 VSS sg13_lv_nmos w=4u l=10u ng=2
xbooster_3 booster_2 iin booster_3 VSS sg13_lv_nmos w=4u l=10u ng=2
xbooster_4 booster_3 iin VSS VSS sg13_lv_nmos w=4u l=10u ng=2
xload_1 boost loadgate load_1 VDD sg13_lv_pmos w=4u l=10u $ 4u/80u, low gm keeps the booster gain
xload_2 load_1 loadgate load_2 VDD sg13_lv_pmos w=4u l=10u
xload_3 load_2 loadgate load_3 VDD sg13_lv_pmos w=4u l=10u
xload_4 load_3 loadgate load_4 VDD sg13_lv_pmos w=4u l=10u
xload_5 load_4 loadgate load_5 VDD sg13_lv_pmos w=4u l=10u
xload_6 load_5 loadgate load_6 VDD sg13_lv_pmos w=4u l=10u
xload_7 load_6 loadgate load_7 VDD sg13_lv_pmos w=4u l=10u
xload_8 load_7 loadgate VDD VDD sg13_lv_pmos w=4u l=10u

* Both capacitors return to VDD, so that the booster output rises with the supply at power-up.
* Returned to VSS, 25 nA slewed them for 90 to 120 us at slow_cold before the stage came alive.
xcompensation_1 boost VDD cap_cmim w=36.5u l=36.5u $ 2 x 2 pF, unity gain below the iin pole at Iin = 0
xcompensation_2 boost VDD cap_cmim w=36.5u l=36.5u

* DARK BIAS
* The bias tree feeds the dark line through ibias. The dark sink here and the cancel sink in
* input_mirror both hang on that line, so only their own mismatch reaches the summing node.
xdarkdiode_1 ibias ibias darkdiode_1 VSS sg13_lv_nmos w=32u l=10u ng=16 $ sixteen 2u/10u columns, 12.5 nA each
xdarkdiode_2 darkdiode_1 ibias darkdiode_2 VSS sg13_lv_nmos w=32u l=10u ng=16
xdarkdiode_3 darkdiode_2 ibias darkdiode_3 VSS sg13_lv_nmos w=32u l=10u ng=16
xdarkdiode_4 darkdiode_3 ibias VSS VSS sg13_lv_nmos w=32u l=10u ng=16
xdark_1 iin ibias dark_1 VSS sg13_lv_nmos w=4u l=10u ng=2 $ two columns, 25 nA
xdark_2 dark_1 ibias dark_2 VSS sg13_lv_nmos w=4u l=10u ng=2
xdark_3 dark_2 ibias dark_3 VSS sg13_lv_nmos w=4u l=10u ng=2
xdark_4 dark_3 ibias VSS VSS sg13_lv_nmos w=4u l=10u ng=2

* BOOSTER LOAD BIAS
xloadfeed_1 loadgate ibias loadfeed_1 VSS sg13_lv_nmos w=4u l=10u ng=2 $ as the dark sink, so the booster runs at 25 nA
xloadfeed_2 loadfeed_1 ibias loadfeed_2 VSS sg13_lv_nmos w=4u l=10u ng=2
xloadfeed_3 loadfeed_2 ibias loadfeed_3 VSS sg13_lv_nmos w=4u l=10u ng=2
xloadfeed_4 loadfeed_3 ibias VSS VSS sg13_lv_nmos w=4u l=10u ng=2
xloaddiode_1 loadgate loadgate loaddiode_1 VDD sg13_lv_pmos w=4u l=10u $ as the load
xloaddiode_2 loaddiode_1 loadgate loaddiode_2 VDD sg13_lv_pmos w=4u l=10u
xloaddiode_3 loaddiode_2 loadgate loaddiode_3 VDD sg13_lv_pmos w=4u l=10u
xloaddiode_4 loaddiode_3 loadgate loaddiode_4 VDD sg13_lv_pmos w=4u l=10u
xloaddiode_5 loaddiode_4 loadgate loaddiode_5 VDD sg13_lv_pmos w=4u l=10u
xloaddiode_6 loaddiode_5 loadgate loaddiode_6 VDD sg13_lv_pmos w=4u l=10u
xloaddiode_7 loaddiode_6 loadgate loaddiode_7 VDD sg13_lv_pmos w=4u l=10u
xloaddiode_8 loaddiode_7 loadgate VDD VDD sg13_lv_pmos w=4u l=10u
.ends input_stage
