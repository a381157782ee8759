* Bias tree, referenced to IREF through the DAC's reference line. No self-biased loop.
.subckt bias VDD VSS nref rst ib_int1 ib_int2 sum2 ib_stage ib_mirror ib_dac

* REFERENCE COPY
xnr pref nref VSS VSS sg13_lv_nmos w=40u l=40u      $ 1:1 with the DAC reference, the only gate on nref
xpr pref pref VDD VDD sg13_lv_pmos w=4u l=16u       $ PMOS line at 1 uA, 64 um2 for low gate current
xpn nline pref VDD VDD sg13_lv_pmos w=4u l=16u      $ 1 uA into the NMOS line
xnn nline nline VSS VSS sg13_lv_nmos w=4u l=16u     $ NMOS line, gm/ID 17

* INTEGRATOR BRANCH BIAS
xni1 ib_int1 nline VSS VSS sg13_lv_nmos w=1.2u l=16u    $ 0.3 uA
xni2 ib_int2 nline VSS VSS sg13_lv_nmos w=1.2u l=16u    $ 0.3 uA

* INPUT PATH
* The dark bias and its cancellation come from these two, so they sit side by side.
xpst ib_stage pref VDD VDD sg13_lv_pmos w=0.4u l=22u    $ 0.1 uA into the dark-bias diodes, narrow PMOS runs 35 % rich
xpmi ib_mirror pref VDD VDD sg13_lv_pmos w=0.4u l=22u   $ 0.1 uA into the cancel diodes

* DAC
xpda ib_dac pref VDD VDD sg13_lv_pmos w=2u l=18u        $ 0.5 uA into the DAC's switch level

* SECOND SUMMING NODE
* Sources IB1 for integrator1's output and ID2/2 for the one-bit DAC's offset. Each error
* here moves the first state's mean by one unit per 34 nA, so IB1 is made exactly as
* integrator1 makes its own branch bias. The ID2/2 half goes to VSS during reset, so that
* the state clamp of integrator2 carries no DAC current.
xncp vcpb nline VSS VSS sg13_lv_nmos w=1.2u l=16u       $ 0.3 uA into the cascode diode
xpcd vcpb vcpb VDD VDD sg13_lv_pmos w=2u l=40u          $ Vsg 0.72 V, leaves 0.38 V on the sources
xnq pq nline VSS VSS sg13_lv_nmos w=1.2u l=16u          $ as xni1
xpq pq pq VDD VDD sg13_lv_pmos w=4u l=16u               $ as integrator1's branch diode
xps1 s1 pq VDD VDD sg13_lv_pmos w=4u l=16u              $ IB1, as integrator1's replica source
xps1c sum2 vcpb s1 VDD sg13_lv_pmos w=20u l=5u          $ cascode, its gds would load the state node
xnh ph nline VSS VSS sg13_lv_nmos w=1.2u l=44.5u        $ ID2/2 = 0.125 uA, set by length: a narrow device drifts over corners
xph ph ph VDD VDD sg13_lv_pmos w=4u l=16u
xps2 s2 ph VDD VDD sg13_lv_pmos w=4u l=16u
xps2c sum2 gsum s2 VDD sg13_lv_pmos w=20u l=5u          $ steering cascode, on while RST is low
xps2d VSS gdump s2 VDD sg13_lv_pmos w=20u l=5u          $ dump side, on while RST is high

* STEERING DRIVERS
* They swing between VDD and the cascode level, so the on device stays saturated.
xirp rstb rst VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xirn rstb rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xigp gsum rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xign gsum rstb vcpb VSS sg13_lv_nmos w=0.3u l=0.13u
xidp gdump rst VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xidn gdump rst vcpb VSS sg13_lv_nmos w=0.3u l=0.13u
xcd vcpb VDD cap_cmim w=10u l=10u                       $ holds the level while the drivers switch
.ends bias
