.subckt retiming_latch VDD VSS d d_n clk rst b b_n dout

* CLOCK PHASES
xclk_n_pmos clk_n clk VDD VDD sg13_lv_pmos w=1u l=0.2u $ L above minimum for leakage at fast_hot
xclk_n_nmos clk_n clk VSS VSS sg13_lv_nmos w=1u l=0.2u
xclk_buffered_pmos clk_buffered clk_n VDD VDD sg13_lv_pmos w=1u l=0.2u
xclk_buffered_nmos clk_buffered clk_n VSS VSS sg13_lv_nmos w=1u l=0.2u

* INPUT STAGE, TRANSPARENT WHILE CLK LOW
xin_d_pmos in_d_pmos d VDD VDD sg13_lv_pmos w=1u l=0.2u
xin_d_pmos_clk state_n clk_buffered in_d_pmos VDD sg13_lv_pmos w=1u l=0.2u
xin_d_nmos_clk state_n clk_n in_d_nmos VSS sg13_lv_nmos w=1u l=0.2u
xin_d_nmos in_d_nmos d VSS VSS sg13_lv_nmos w=1u l=0.2u
xin_d_n_pmos in_d_n_pmos d_n VDD VDD sg13_lv_pmos w=1u l=0.2u
xin_d_n_pmos_clk state clk_buffered in_d_n_pmos VDD sg13_lv_pmos w=1u l=0.2u
xin_d_n_nmos_clk state clk_n in_d_n_nmos VSS sg13_lv_nmos w=1u l=0.2u
xin_d_n_nmos in_d_n_nmos d_n VSS VSS sg13_lv_nmos w=1u l=0.2u

* HOLD LOOP, ACTIVE WHILE CLK HIGH
xhold_n_pmos hold_n_pmos state VDD VDD sg13_lv_pmos w=1u l=0.2u
xhold_n_pmos_clk state_n clk_n hold_n_pmos VDD sg13_lv_pmos w=1u l=0.2u
xhold_n_nmos_clk state_n clk_buffered hold_n_nmos VSS sg13_lv_nmos w=1u l=0.2u
xhold_n_nmos hold_n_nmos state VSS VSS sg13_lv_nmos w=1u l=0.2u
xhold_pmos hold_pmos state_n VDD VDD sg13_lv_pmos w=1u l=0.2u
xhold_pmos_clk state clk_n hold_pmos VDD sg13_lv_pmos w=1u l=0.2u
xhold_nmos_clk state clk_buffered hold_nmos VSS sg13_lv_nmos w=1u l=0.2u
xhold_nmos hold_nmos state_n VSS VSS sg13_lv_nmos w=1u l=0.2u

* OUTPUTS
* b = nor(state_n, rst)
xb_pmos_rst b_stack rst VDD VDD sg13_lv_pmos w=2u l=0.2u $ two in series, 10 fF load
xb_pmos b state_n b_stack VDD sg13_lv_pmos w=2u l=0.2u
xb_nmos b state_n VSS VSS sg13_lv_nmos w=1u l=0.2u
xb_nmos_rst b rst VSS VSS sg13_lv_nmos w=1u l=0.2u
xb_n_pmos b_n b VDD VDD sg13_lv_pmos w=2u l=0.2u $ 10 fF load
xb_n_nmos b_n b VSS VSS sg13_lv_nmos w=1u l=0.2u
xdout_n_pmos dout_n b VDD VDD sg13_lv_pmos w=2u l=0.2u
xdout_n_nmos dout_n b VSS VSS sg13_lv_nmos w=1u l=0.2u
xdout_pmos dout dout_n VDD VDD sg13_lv_pmos w=4u l=0.2u $ 1 pF pin in about 1 ns
xdout_nmos dout dout_n VSS VSS sg13_lv_nmos w=2u l=0.2u
.ends retiming_latch
