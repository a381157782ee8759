* Bias tree, referenced to IREF through the DAC's reference line. No self-biased loop.
.subckt bias VDD VSS line rst ib_int1 ib_int2 sum2 half ib_stage ib_mirror ib_dac ib_buffer ib_servo

* REFERENCE COPY
* Sixteen units of the DAC array in four stacks, 1 uA into the PMOS line. The cascode
* holds their drain at the DAC cells' level, so that the copy is exact. Its gate is the
* DAC's switch level, which is therefore fed from a separate small copy: from the main
* copy the two would hold each other off at power-up.
xnra1 xref line nra1 VSS sg13_lv_nmos w=10u l=10u
xnra2 nra1 line nra2 VSS sg13_lv_nmos w=10u l=10u
xnra3 nra2 line nra3 VSS sg13_lv_nmos w=10u l=10u
xnra4 nra3 line VSS VSS sg13_lv_nmos w=10u l=10u
xnrb1 xref line nrb1 VSS sg13_lv_nmos w=10u l=10u
xnrb2 nrb1 line nrb2 VSS sg13_lv_nmos w=10u l=10u
xnrb3 nrb2 line nrb3 VSS sg13_lv_nmos w=10u l=10u
xnrb4 nrb3 line VSS VSS sg13_lv_nmos w=10u l=10u
xnrc1 xref line nrc1 VSS sg13_lv_nmos w=10u l=10u
xnrc2 nrc1 line nrc2 VSS sg13_lv_nmos w=10u l=10u
xnrc3 nrc2 line nrc3 VSS sg13_lv_nmos w=10u l=10u
xnrc4 nrc3 line VSS VSS sg13_lv_nmos w=10u l=10u
xnrd1 xref line nrd1 VSS sg13_lv_nmos w=10u l=10u
xnrd2 nrd1 line nrd2 VSS sg13_lv_nmos w=10u l=10u
xnrd3 nrd2 line nrd3 VSS sg13_lv_nmos w=10u l=10u
xnrd4 nrd3 line VSS VSS sg13_lv_nmos w=10u l=10u
xnrcas pref ib_dac xref VSS sg13_lv_nmos w=1u l=2u         $ as the DAC cell cascode

* PMOS LINE
* The unit is two 4u/9u in series at 1 uA, which puts the line within 1 mV of the first
* cut's at every corner. The input path's two sources were sized against that level.
xpr1 pr1 pref VDD VDD sg13_lv_pmos w=4u l=9u
xpr2 pref pref pr1 VDD sg13_lv_pmos w=4u l=9u
xpn1 pn1 pref VDD VDD sg13_lv_pmos w=4u l=9u            $ 1 uA into the NMOS line
xpn2 ncas pref pn1 VDD sg13_lv_pmos w=4u l=9u

* NMOS LINE
* The unit is a 2u finger at L = 8u, two in series, 0.1 uA. The diode holds ten. Its
* cascode diode gives the level for the sink cascodes, so every sink sees the diode's Vds.
xncd ncas ncas nline VSS sg13_lv_nmos w=20u l=1u ng=10
xnn1 nline nline nnm VSS sg13_lv_nmos w=20u l=8u ng=10
xnn2 nnm nline VSS VSS sg13_lv_nmos w=20u l=8u ng=10

* INTEGRATOR BRANCH BIAS
xni1c ib_int1 ncas ni1 VSS sg13_lv_nmos w=6u l=1u ng=3  $ 0.3 uA
xni1a ni1 nline ni1m VSS sg13_lv_nmos w=6u l=8u ng=3
xni1b ni1m nline VSS VSS sg13_lv_nmos w=6u l=8u ng=3
xni2c ib_int2 ncas ni2 VSS sg13_lv_nmos w=6u l=1u ng=3  $ 0.3 uA
xni2a ni2 nline ni2m VSS sg13_lv_nmos w=6u l=8u ng=3
xni2b ni2m nline VSS VSS sg13_lv_nmos w=6u l=8u ng=3

* LINE FOLLOWER
xnba ib_buffer nline nb VSS sg13_lv_nmos w=60u l=8u ng=30 $ 3 uA, no cascode: the line sits near 0.16 V at fast_hot
xnbb nb nline VSS VSS sg13_lv_nmos w=60u l=8u ng=30

* INPUT PATH
* Ten units of the PMOS line in series for 0.2 uA, one source into the dark line and one
* into the mirror's cancel cascode chain. Neither current needs to be exact, because the dark
* sink and the cancel sink sit on the one dark line. Twenty units for 0.1 uA put 1440 um2 of
* gate on pref and stopped the start-up bench with 'timestep too small' as pref fell at 11 us.
xpst1 ib_stage pref pst1 VDD sg13_lv_pmos w=4u l=9u $ 0.2 uA into the dark line
xpst2 pst1 pref pst2 VDD sg13_lv_pmos w=4u l=9u
xpst3 pst2 pref pst3 VDD sg13_lv_pmos w=4u l=9u
xpst4 pst3 pref pst4 VDD sg13_lv_pmos w=4u l=9u
xpst5 pst4 pref pst5 VDD sg13_lv_pmos w=4u l=9u
xpst6 pst5 pref pst6 VDD sg13_lv_pmos w=4u l=9u
xpst7 pst6 pref pst7 VDD sg13_lv_pmos w=4u l=9u
xpst8 pst7 pref pst8 VDD sg13_lv_pmos w=4u l=9u
xpst9 pst8 pref pst9 VDD sg13_lv_pmos w=4u l=9u
xpst10 pst9 pref VDD VDD sg13_lv_pmos w=4u l=9u
xpmi1 ib_mirror pref pmi1 VDD sg13_lv_pmos w=4u l=9u $ 0.2 uA into the cancel cascode chain
xpmi2 pmi1 pref pmi2 VDD sg13_lv_pmos w=4u l=9u
xpmi3 pmi2 pref pmi3 VDD sg13_lv_pmos w=4u l=9u
xpmi4 pmi3 pref pmi4 VDD sg13_lv_pmos w=4u l=9u
xpmi5 pmi4 pref pmi5 VDD sg13_lv_pmos w=4u l=9u
xpmi6 pmi5 pref pmi6 VDD sg13_lv_pmos w=4u l=9u
xpmi7 pmi6 pref pmi7 VDD sg13_lv_pmos w=4u l=9u
xpmi8 pmi7 pref pmi8 VDD sg13_lv_pmos w=4u l=9u
xpmi9 pmi8 pref pmi9 VDD sg13_lv_pmos w=4u l=9u
xpmi10 pmi9 pref VDD VDD sg13_lv_pmos w=4u l=9u

* DAC
xnla1 pla line nla1 VSS sg13_lv_nmos w=10u l=10u         $ one stack of DAC units, 0.25 uA
xnla2 nla1 line nla2 VSS sg13_lv_nmos w=10u l=10u
xnla3 nla2 line nla3 VSS sg13_lv_nmos w=10u l=10u
xnla4 nla3 line VSS VSS sg13_lv_nmos w=10u l=10u
xpla1 plam pla VDD VDD sg13_lv_pmos w=2u l=8u
xpla2 pla pla plam VDD sg13_lv_pmos w=2u l=8u
xpda1 pdam pla VDD VDD sg13_lv_pmos w=4u l=8u ng=2       $ about 0.5 uA into the switch level
xpda2 ib_dac pla pdam VDD sg13_lv_pmos w=4u l=8u ng=2
xpsv1 psv pref VDD VDD sg13_lv_pmos w=2u l=9u            $ about 0.5 uA tail of the drain servo
xpsv2 ib_servo pref psv VDD sg13_lv_pmos w=2u l=9u

* SECOND SUMMING NODE
* Sources IB1 for integrator1's output and ID2/2 for the one-bit DAC's offset. Each error
* here moves the first state's mean by one unit per 34 nA, so IB1 is made exactly as
* integrator1 makes its own branch bias, and ID2/2 comes from a stack in the DAC array
* that is half of out2. ID2/2 goes to VSS during reset, so that the state clamp of
* integrator2 carries no DAC current.
xncpa vcpb nline ncp VSS sg13_lv_nmos w=6u l=8u ng=3    $ 0.3 uA into the cascode diode, its Vds is too low for a cascode
xncpb ncp nline VSS VSS sg13_lv_nmos w=6u l=8u ng=3
xpcd1 pcd1 vcpb VDD VDD sg13_lv_pmos w=2u l=10u          $ four in series, Vsg 0.72 V, leaves 0.38 V on the sources
xpcd2 pcd2 vcpb pcd1 VDD sg13_lv_pmos w=2u l=10u
xpcd3 pcd3 vcpb pcd2 VDD sg13_lv_pmos w=2u l=10u
xpcd4 vcpb vcpb pcd3 VDD sg13_lv_pmos w=2u l=10u

xnqc pq ncas nq VSS sg13_lv_nmos w=6u l=1u ng=3         $ as the integrator branch sinks
xnqa nq nline nqm VSS sg13_lv_nmos w=6u l=8u ng=3
xnqb nqm nline VSS VSS sg13_lv_nmos w=6u l=8u ng=3
xpq1 pqm pq VDD VDD sg13_lv_pmos w=4u l=8u               $ as integrator1's branch diode
xpq2 pq pq pqm VDD sg13_lv_pmos w=4u l=8u
xps11 ps1m pq VDD VDD sg13_lv_pmos w=4u l=8u             $ IB1, as integrator1's replica source
xps12 s1 pq ps1m VDD sg13_lv_pmos w=4u l=8u
xps1c sum2 vcpb s1 VDD sg13_lv_pmos w=20u l=5u ng=2      $ cascode, its gds would load the state node

xph1 phm half VDD VDD sg13_lv_pmos w=4u l=8u             $ 1:1 mirror of the DAC's half stack
xph2 half half phm VDD sg13_lv_pmos w=4u l=8u
xps21 ps2m half VDD VDD sg13_lv_pmos w=4u l=8u
xps22 s2 half ps2m VDD sg13_lv_pmos w=4u l=8u
xps2c sum2 gsum s2 VDD sg13_lv_pmos w=20u l=5u ng=2      $ steering cascode, on while RST is low
xps2d VSS gdump s2 VDD sg13_lv_pmos w=20u l=5u ng=2      $ dump side, on while RST is high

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
