.subckt retiming_latch VDD VSS d db clk rst b bb dout

* CLOCK PHASES
xclk_n_p clk_n clk VDD VDD sg13_lv_pmos w=1u l=0.2u    ; L above minimum for leakage at fast_hot
xclk_n_n clk_n clk VSS VSS sg13_lv_nmos w=1u l=0.2u
xclk_p_p clk_p clk_n VDD VDD sg13_lv_pmos w=1u l=0.2u
xclk_p_n clk_p clk_n VSS VSS sg13_lv_nmos w=1u l=0.2u

* INPUT STAGE, TRANSPARENT WHILE CLK LOW
xin_d_pa in_d_p d VDD VDD sg13_lv_pmos w=1u l=0.2u
xin_d_pc state_n clk_p in_d_p VDD sg13_lv_pmos w=1u l=0.2u
xin_d_nc state_n clk_n in_d_n VSS sg13_lv_nmos w=1u l=0.2u
xin_d_na in_d_n d VSS VSS sg13_lv_nmos w=1u l=0.2u
xin_db_pa in_db_p db VDD VDD sg13_lv_pmos w=1u l=0.2u
xin_db_pc state_p clk_p in_db_p VDD sg13_lv_pmos w=1u l=0.2u
xin_db_nc state_p clk_n in_db_n VSS sg13_lv_nmos w=1u l=0.2u
xin_db_na in_db_n db VSS VSS sg13_lv_nmos w=1u l=0.2u

* HOLD LOOP, ACTIVE WHILE CLK HIGH
xhold_n_pa hold_n_p state_p VDD VDD sg13_lv_pmos w=1u l=0.2u
xhold_n_pc state_n clk_n hold_n_p VDD sg13_lv_pmos w=1u l=0.2u
xhold_n_nc state_n clk_p hold_n_n VSS sg13_lv_nmos w=1u l=0.2u
xhold_n_na hold_n_n state_p VSS VSS sg13_lv_nmos w=1u l=0.2u
xhold_p_pa hold_p_p state_n VDD VDD sg13_lv_pmos w=1u l=0.2u
xhold_p_pc state_p clk_n hold_p_p VDD sg13_lv_pmos w=1u l=0.2u
xhold_p_nc state_p clk_p hold_p_n VSS sg13_lv_nmos w=1u l=0.2u
xhold_p_na hold_p_n state_n VSS VSS sg13_lv_nmos w=1u l=0.2u

* OUTPUTS
* b = nor(state_n, rst)
xb_pr b_stack rst VDD VDD sg13_lv_pmos w=2u l=0.2u    ; two in series, 10 fF load
xb_pa b state_n b_stack VDD sg13_lv_pmos w=2u l=0.2u
xb_na b state_n VSS VSS sg13_lv_nmos w=1u l=0.2u
xb_nr b rst VSS VSS sg13_lv_nmos w=1u l=0.2u
xbb_p bb b VDD VDD sg13_lv_pmos w=2u l=0.2u    ; 10 fF load
xbb_n bb b VSS VSS sg13_lv_nmos w=1u l=0.2u
xdout_pre_p dout_n b VDD VDD sg13_lv_pmos w=2u l=0.2u
xdout_pre_n dout_n b VSS VSS sg13_lv_nmos w=1u l=0.2u
xdout_p dout dout_n VDD VDD sg13_lv_pmos w=4u l=0.2u    ; 1 pF pin in about 1 ns
xdout_n dout dout_n VSS VSS sg13_lv_nmos w=2u l=0.2u
.ends
