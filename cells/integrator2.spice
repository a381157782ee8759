* Second lossless integrator, the topology of integrator1 on 15 pF. Its output and a
* replica of its branch bias sink from the comparator's two diode loads.
.subckt integrator2 VDD VSS in out ref rst ibias

* BRANCH BIAS
xmb ibias ibias VDD VDD sg13_lv_pmos w=4u l=16u     $ 0.3 uA sunk by the bias tree, 64 um2 for low gate current
xmrs vr2 ibias VDD VDD sg13_lv_pmos w=4u l=16u      $ replica branch at the branch bias
xmrc vr2 vr2 rep VSS sg13_lv_nmos w=4u l=4u         $ one cascode Vgs above the reset level
xmr rep rep VSS VSS sg13_lv_nmos w=0.5u l=40u       $ replica of the state diode, gives the reset level
xmcs vcp rep VSS VSS sg13_lv_nmos w=0.5u l=40u      $ copies the branch bias into the cascode diode
xmcd vcp vcp VDD VDD sg13_lv_pmos w=2u l=20u        $ leaves 0.22 to 0.29 V on the mirror devices

* STATE NODE
xm1 in in VSS VSS sg13_lv_nmos w=0.5u l=40u         $ state diode, gm/ID 5.3 for class A, Vgs near zero TC, 20 um2
xm3c fbp vr2 a3 VSS sg13_lv_nmos w=4u l=4u          $ holds the copy's drain at the diode's Vds
xm3 a3 in VSS VSS sg13_lv_nmos w=0.5u l=40u         $ copy of the diode current for the feedback
xm4 a4 fbp VDD VDD sg13_lv_pmos w=4u l=16u          $ feedback mirror input
xm4c fbp vcp a4 VDD sg13_lv_pmos w=20u l=5u         $ weak inversion, saturated at 0.1 V
xm5 a5 fbp VDD VDD sg13_lv_pmos w=4u l=15.6u        $ shorter than integrator1, its output gds also loads this node
xm5c in vcp a5 VDD sg13_lv_pmos w=20u l=5u

* xm5 is 2.5 % shorter than xm4 to cancel the gds of the state diode and of integrator1's output,
* so the feedback would also return too much current at the operating point. The stack
* feeds that into the mirror's input instead, from the branch bias line.
xml1 l1 ibias VDD VDD sg13_lv_pmos w=0.5u l=100u
xml2 fbp ibias l1 VDD sg13_lv_pmos w=0.5u l=100u

xc1 in VSS cap_cmim w=75u l=65u                     $ 2 x 7.3 pF, C2 = 15 pF with the gates
xc2 in VSS cap_cmim w=75u l=65u

* OUTPUT
xm2 out in VSS VSS sg13_lv_nmos w=0.5u l=40u        $ 1:1 copy of the state current into the comparator
xmo ref rep VSS VSS sg13_lv_nmos w=0.5u l=40u       $ the branch bias, the comparator's threshold

* RESET CLAMP
* While RST is high the replica runs at eight times the branch bias, at the same current
* density, so that it charges the state capacitor to its level within a few microseconds.
xmk in rst rep VSS sg13_lv_nmos w=0.5u l=2u
xirp rstb rst VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xirn rstb rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmks1 ks ibias VDD VDD sg13_lv_pmos w=4u l=16u      $ seven copies of xmrs, one wide device gives 5.6
xmks2 ks ibias VDD VDD sg13_lv_pmos w=4u l=16u
xmks3 ks ibias VDD VDD sg13_lv_pmos w=4u l=16u
xmks4 ks ibias VDD VDD sg13_lv_pmos w=4u l=16u
xmks5 ks ibias VDD VDD sg13_lv_pmos w=4u l=16u
xmks6 ks ibias VDD VDD sg13_lv_pmos w=4u l=16u
xmks7 ks ibias VDD VDD sg13_lv_pmos w=4u l=16u
xmkw rep rstb ks VDD sg13_lv_pmos w=2u l=2u
xmkd gk rst rep VSS sg13_lv_nmos w=0.3u l=5u        $ long and narrow, its off leakage lands on the replica
xmkp gk rstb VSS VSS sg13_lv_nmos w=0.3u l=1u       $ holds the extra diodes off
xmrk1 rep gk VSS VSS sg13_lv_nmos w=0.5u l=40u
xmrk2 rep gk VSS VSS sg13_lv_nmos w=0.5u l=40u
xmrk3 rep gk VSS VSS sg13_lv_nmos w=0.5u l=40u
xmrk4 rep gk VSS VSS sg13_lv_nmos w=0.5u l=40u
xmrk5 rep gk VSS VSS sg13_lv_nmos w=0.5u l=40u
xmrk6 rep gk VSS VSS sg13_lv_nmos w=0.5u l=40u
xmrk7 rep gk VSS VSS sg13_lv_nmos w=0.5u l=40u
.ends integrator2
