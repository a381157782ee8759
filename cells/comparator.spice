.subckt comparator VDD VSS inp inn clk rst q qb

* INPUT LOADS
xload_p inp inp VDD VDD sg13_lv_pmos w=8u l=2u    ; area for matching, inp above 0.6 V at 0.5 uA
xload_n inn inn VDD VDD sg13_lv_pmos w=8u l=2u    ; matched to xload_p
* The input nodes are held only by the diode loads, so charge kicked back
* by the comparator is absorbed in these capacitors.
xhold_p VDD inp cap_cmim w=10u l=10u    ; 150 fF against kickback
xhold_n VDD inn cap_cmim w=10u l=10u    ; 150 fF against kickback

* CLOCK BUFFER
xclk_bar_p clk_bar clk VDD VDD sg13_lv_pmos w=2u l=0.2u
xclk_bar_n clk_bar clk VSS VSS sg13_lv_nmos w=1u l=0.2u
xclk_fire_p clk_fire clk_bar VDD VDD sg13_lv_pmos w=2u l=0.2u
xclk_fire_n clk_fire clk_bar VSS VSS sg13_lv_nmos w=1u l=0.2u

* INTEGRATING STAGE
* The input pair has the same L as the diode loads and four times their W,
* so it runs as a mirror of the input current in weak inversion at every
* corner. Its drains ramp up from VSS at a rate set by each input current.
xtail tail clk_bar VDD VDD sg13_lv_pmos w=2u l=1u    ; switch for a few uA, long L for leakage
xin_p ramp_p inp tail VDD sg13_lv_pmos w=32u l=2u ng=4    ; area for offset, fingers for low drain capacitance
xin_n ramp_n inn tail VDD sg13_lv_pmos w=32u l=2u ng=4
xclear_rp ramp_p clk_bar VSS VSS sg13_lv_nmos w=1u l=0.2u    ; reset, speed not needed
xclear_rn ramp_n clk_bar VSS VSS sg13_lv_nmos w=1u l=0.2u

* LATCH STAGE
* The ramp that first crosses the NMOS threshold pulls its own output low.
xsense_p low_p ramp_p VSS VSS sg13_lv_nmos w=2u l=1u    ; long L for matching
xsense_n low_n ramp_n VSS VSS sg13_lv_nmos w=2u l=1u
xcross_np out_p out_n low_p VSS sg13_lv_nmos w=2u l=0.5u
xcross_nn out_n out_p low_n VSS sg13_lv_nmos w=2u l=0.5u
xcross_pp out_p out_n VDD VDD sg13_lv_pmos w=2u l=0.5u
xcross_pn out_n out_p VDD VDD sg13_lv_pmos w=2u l=0.5u
xpre_op out_p clk_fire VDD VDD sg13_lv_pmos w=1u l=0.2u    ; precharge, speed not needed
xpre_on out_n clk_fire VDD VDD sg13_lv_pmos w=1u l=0.2u
xpre_lp low_p clk_fire VDD VDD sg13_lv_pmos w=1u l=0.2u
xpre_ln low_n clk_fire VDD VDD sg13_lv_pmos w=1u l=0.2u

* OUTPUT GATES
* Both latch outputs see the same gate, whatever the SR latch holds, to
* keep the decision free of memory.
xset_pr set_stack rst VDD VDD sg13_lv_pmos w=1u l=0.2u    ; L above minimum for leakage at fast_hot
xset_pa set out_n set_stack VDD sg13_lv_pmos w=1u l=0.2u
xset_na set out_n VSS VSS sg13_lv_nmos w=1u l=0.2u    ; W of 1u avoids narrow-width Vt
xset_nr set rst VSS VSS sg13_lv_nmos w=1u l=0.2u
xclear_pr clear_stack rst VDD VDD sg13_lv_pmos w=1u l=0.2u
xclear_pa clear out_p clear_stack VDD sg13_lv_pmos w=1u l=0.2u
xclear_na clear out_p VSS VSS sg13_lv_nmos w=1u l=0.2u
xclear_nr clear rst VSS VSS sg13_lv_nmos w=1u l=0.2u

* SR LATCH
* qb = nor(set, q)
xqb_pa qb_stack set VDD VDD sg13_lv_pmos w=1u l=0.2u
xqb_pb qb q qb_stack VDD sg13_lv_pmos w=1u l=0.2u
xqb_na qb set VSS VSS sg13_lv_nmos w=1u l=0.2u
xqb_nb qb q VSS VSS sg13_lv_nmos w=1u l=0.2u

* q = nor(clear, qb, rst)
xq_pr q_stack_r rst VDD VDD sg13_lv_pmos w=1u l=0.2u
xq_pa q_stack clear q_stack_r VDD sg13_lv_pmos w=1u l=0.2u
xq_pb q qb q_stack VDD sg13_lv_pmos w=1u l=0.2u
xq_na q clear VSS VSS sg13_lv_nmos w=1u l=0.2u
xq_nb q qb VSS VSS sg13_lv_nmos w=1u l=0.2u
xq_nr q rst VSS VSS sg13_lv_nmos w=1u l=0.2u
.ends
