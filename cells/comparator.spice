.subckt comparator VDD VSS in_plus in_minus clk rst q q_n

* INPUT LOADS
xload_plus in_plus in_plus VDD VDD sg13_lv_pmos w=8u l=2u $ area for matching, in_plus above 0.6 V at 0.5 uA
xload_minus in_minus in_minus VDD VDD sg13_lv_pmos w=8u l=2u $ matched to xload_plus
* The input nodes are held only by the diode loads, so charge kicked back
* by the comparator is absorbed in these capacitors.
xhold_plus VDD in_plus cap_cmim w=10u l=10u $ 150 fF against kickback
xhold_minus VDD in_minus cap_cmim w=10u l=10u $ 150 fF against kickback

* CLOCK BUFFER
xclk_n_pmos clk_n clk VDD VDD sg13_lv_pmos w=2u l=0.2u
xclk_n_nmos clk_n clk VSS VSS sg13_lv_nmos w=1u l=0.2u
xclk_fire_pmos clk_fire clk_n VDD VDD sg13_lv_pmos w=2u l=0.2u
xclk_fire_nmos clk_fire clk_n VSS VSS sg13_lv_nmos w=1u l=0.2u

* INTEGRATING STAGE
* The input pair has the same L as the diode loads and four times their W,
* so it runs as a mirror of the input current in weak inversion at every
* corner. Its drains ramp up from VSS at a rate set by each input current.
xtail tail clk_n VDD VDD sg13_lv_pmos w=2u l=1u $ switch for a few uA, long L for leakage
xin_plus ramp_plus in_plus tail VDD sg13_lv_pmos w=32u l=2u ng=4 $ area for offset, fingers for low drain capacitance
xin_minus ramp_minus in_minus tail VDD sg13_lv_pmos w=32u l=2u ng=4
xclear_ramp_plus ramp_plus clk_n VSS VSS sg13_lv_nmos w=1u l=0.2u $ reset, speed not needed
xclear_ramp_minus ramp_minus clk_n VSS VSS sg13_lv_nmos w=1u l=0.2u

* LATCH STAGE
* The latch has no clocked tail. The pre-stage's ramps drive the gates of its input pair,
* whose sources sit at VSS, so the two stages work as a double-tail comparator. A StrongARM
* with its own clocked tail kicked about 16 mV back into the diode loads, held by 150 fF.
* The ramp that first crosses the NMOS threshold pulls its own output low.
xsense_plus low_plus ramp_plus VSS VSS sg13_lv_nmos w=2u l=1u $ long L for matching
xsense_minus low_minus ramp_minus VSS VSS sg13_lv_nmos w=2u l=1u
xcross_nmos_plus out_plus out_minus low_plus VSS sg13_lv_nmos w=2u l=0.5u
xcross_nmos_minus out_minus out_plus low_minus VSS sg13_lv_nmos w=2u l=0.5u
xcross_pmos_plus out_plus out_minus VDD VDD sg13_lv_pmos w=2u l=0.5u
xcross_pmos_minus out_minus out_plus VDD VDD sg13_lv_pmos w=2u l=0.5u
xprecharge_out_plus out_plus clk_fire VDD VDD sg13_lv_pmos w=1u l=0.2u $ precharge, speed not needed
xprecharge_out_minus out_minus clk_fire VDD VDD sg13_lv_pmos w=1u l=0.2u
xprecharge_low_plus low_plus clk_fire VDD VDD sg13_lv_pmos w=1u l=0.2u
xprecharge_low_minus low_minus clk_fire VDD VDD sg13_lv_pmos w=1u l=0.2u

* OUTPUT GATES
* Both latch outputs see the same gate, whatever the SR latch holds, to
* keep the decision free of memory.
xset_pmos_rst set_stack rst VDD VDD sg13_lv_pmos w=1u l=0.2u $ L above minimum for leakage at fast_hot
xset_pmos set out_minus set_stack VDD sg13_lv_pmos w=1u l=0.2u
xset_nmos set out_minus VSS VSS sg13_lv_nmos w=1u l=0.2u $ W of 1u avoids narrow-width Vt
xset_nmos_rst set rst VSS VSS sg13_lv_nmos w=1u l=0.2u
xclear_pmos_rst clear_stack rst VDD VDD sg13_lv_pmos w=1u l=0.2u
xclear_pmos clear out_plus clear_stack VDD sg13_lv_pmos w=1u l=0.2u
xclear_nmos clear out_plus VSS VSS sg13_lv_nmos w=1u l=0.2u
xclear_nmos_rst clear rst VSS VSS sg13_lv_nmos w=1u l=0.2u

* SR LATCH
* q_n = nor(set, q)
xq_n_pmos_set q_n_stack set VDD VDD sg13_lv_pmos w=1u l=0.2u
xq_n_pmos_q q_n q q_n_stack VDD sg13_lv_pmos w=1u l=0.2u
xq_n_nmos_set q_n set VSS VSS sg13_lv_nmos w=1u l=0.2u
xq_n_nmos_q q_n q VSS VSS sg13_lv_nmos w=1u l=0.2u

* q = nor(clear, q_n, rst)
xq_pmos_rst q_stack_rst rst VDD VDD sg13_lv_pmos w=1u l=0.2u
xq_pmos_clear q_stack clear q_stack_rst VDD sg13_lv_pmos w=1u l=0.2u
xq_pmos_q_n q q_n q_stack VDD sg13_lv_pmos w=1u l=0.2u
xq_nmos_clear q clear VSS VSS sg13_lv_nmos w=1u l=0.2u
xq_nmos_q_n q q_n VSS VSS sg13_lv_nmos w=1u l=0.2u
xq_nmos_rst q rst VSS VSS sg13_lv_nmos w=1u l=0.2u
.ends comparator
