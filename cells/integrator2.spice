* Second lossless integrator, the topology of integrator1 on 15 pF. Its output and a
* replica of its branch bias sink from the comparator's two diode loads.
.subckt integrator2 VDD VSS in out ref rst clk ibias drive gate
* BRANCH BIAS
* Every PMOS source on ibias is the same stack of two 4u/8u, so ratios are counts.
xmba mb ibias VDD VDD sg13_lv_pmos w=4u l=8u        $ 0.3 uA sunk by the bias tree
xmbb ibias ibias mb VDD sg13_lv_pmos w=4u l=8u

* REPLICA
xmrsa mrs ibias VDD VDD sg13_lv_pmos w=4u l=8u
xmrsb rep ibias mrs VDD sg13_lv_pmos w=4u l=8u
xmra rep rep mr VSS sg13_lv_nmos w=0.2u l=8u        $ as the state diode, gives the state's level
xmrb mr rep VSS VSS sg13_lv_nmos w=0.2u l=8u

* EXCHANGE PHASES
* Phase a (clk high) switches are on while clkn is low, phase b (clk low) while clkp is low.
xcia clkn clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcib clkn clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xcoa clkp clkn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcob clkp clkn VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* STATE NODE
* Columns A and B are the state diode and its copy, and trade roles on every clock edge, so
* their ratio error enters the two halves with opposite signs. Each column is two 0.2u/8u
* (W/L 1/80, gm/ID near 5 for class A over the swing). Their gates are the only large gate
* area on the node, because gate current at ff 85 C costs about 0.012 % of leak per um2.
xm1a da in m1 VSS sg13_lv_nmos w=0.2u l=8u          $ column A
xm1b m1 in VSS VSS sg13_lv_nmos w=0.2u l=8u
xm3a db in m3 VSS sg13_lv_nmos w=0.2u l=8u          $ column B
xm3b m3 in VSS VSS sg13_lv_nmos w=0.2u l=8u

* Transmission gates, because at slow_cold an NMOS switch alone is off near the top of the
* state's swing and a PMOS switch alone near its bottom. Both are weak in the middle, where
* the drop reaches 40 mV at slow_cold, so every device that sees a drain switch is either
* Kelvin-sensed or cascoded. Wider gates would pump several fC a period onto the state.
xwa1 da clkn in VDD sg13_lv_pmos w=1u l=0.13u       $ A is the diode in phase a
xwa1n da clkp in VSS sg13_lv_nmos w=1u l=0.13u
xwa2 da clkp copy VDD sg13_lv_pmos w=1u l=0.13u
xwa2n da clkn copy VSS sg13_lv_nmos w=1u l=0.13u
xwb1 db clkn copy VDD sg13_lv_pmos w=1u l=0.13u
xwb1n db clkp copy VSS sg13_lv_nmos w=1u l=0.13u
xwb2 db clkp in VDD sg13_lv_pmos w=1u l=0.13u
xwb2n db clkn in VSS sg13_lv_nmos w=1u l=0.13u

* Kelvin switches carry no current, so the servo compares the two columns' own drains and
* the drain switches' drops stay out of the cancellation.
xka1 da clkn sdiode VDD sg13_lv_pmos w=1u l=0.13u
xka1n da clkp sdiode VSS sg13_lv_nmos w=0.5u l=0.13u
xka2 da clkp scopy VDD sg13_lv_pmos w=1u l=0.13u
xka2n da clkn scopy VSS sg13_lv_nmos w=0.5u l=0.13u
xkb1 db clkn scopy VDD sg13_lv_pmos w=1u l=0.13u
xkb1n db clkp scopy VSS sg13_lv_nmos w=0.5u l=0.13u
xkb2 db clkp sdiode VDD sg13_lv_pmos w=1u l=0.13u
xkb2n db clkn sdiode VSS sg13_lv_nmos w=0.5u l=0.13u

* RETURN
* The return's input is not a diode. The servo below drives its gate so that the copy's
* drain sits at the diode's, and the return then gives back what the copy draws, at every
* corner without a trim. Devices C and D trade places on the same edges. Their cascodes keep
* the switches' drops, which differ from switch to switch, off the return pair's drains.
* At ss, 85 C and 1.08 V with the state at 0.4 uA the stack has 0.34 V and the cascode falls
* into triode, so the pair is W/L = 1 (Vdsat 0.17 V) to stay saturated under it.
xm4 pcm gate VDD VDD sg13_lv_pmos w=6u l=6u         $ device C, return input in phase a
xm4c pc pcas pcm VDD sg13_lv_pmos w=4u l=1u         $ cascode
xm5 pdm gate VDD VDD sg13_lv_pmos w=6u l=6u         $ device D
xm5c pd pcas pdm VDD sg13_lv_pmos w=4u l=1u         $ cascode
xwc1 pc clkn copy VDD sg13_lv_pmos w=1u l=0.13u
xwc1n pc clkp copy VSS sg13_lv_nmos w=1u l=0.13u
xwc2 pc clkp in VDD sg13_lv_pmos w=1u l=0.13u
xwc2n pc clkn in VSS sg13_lv_nmos w=1u l=0.13u
xwd1 pd clkn in VDD sg13_lv_pmos w=1u l=0.13u
xwd1n pd clkp in VSS sg13_lv_nmos w=1u l=0.13u
xwd2 pd clkp copy VDD sg13_lv_pmos w=1u l=0.13u
xwd2n pd clkn copy VSS sg13_lv_nmos w=1u l=0.13u

* FLOOR
* 0.1 uA through the return input at every state current keeps the servo's second pole
* above its crossover down to an empty state. The matching sink on the state node takes it
* back out, and the pair is exchanged with the rest.
xfe1 fem nline VSS VSS sg13_lv_nmos w=2u l=4u        $ device E, two tail units
xfe2 fem nline VSS VSS sg13_lv_nmos w=2u l=4u
xff1 ffm nline VSS VSS sg13_lv_nmos w=2u l=4u        $ device F
xff2 ffm nline VSS VSS sg13_lv_nmos w=2u l=4u
xfec fe ncas fem VSS sg13_lv_nmos w=2u l=1u         $ cascodes, as for the return
xffc ff ncas ffm VSS sg13_lv_nmos w=2u l=1u
xwe1 fe clkn copy VDD sg13_lv_pmos w=1u l=0.13u
xwe1n fe clkp copy VSS sg13_lv_nmos w=1u l=0.13u
xwe2 fe clkp in VDD sg13_lv_pmos w=1u l=0.13u
xwe2n fe clkn in VSS sg13_lv_nmos w=1u l=0.13u
xwf1 ff clkn in VDD sg13_lv_pmos w=1u l=0.13u
xwf1n ff clkp in VSS sg13_lv_nmos w=1u l=0.13u
xwf2 ff clkp copy VDD sg13_lv_pmos w=1u l=0.13u
xwf2n ff clkn copy VSS sg13_lv_nmos w=1u l=0.13u

xc1 in VSS cap_cmim w=75u l=66.6u                   $ two 7.5 pF units, each under MIM.g
xc2 in VSS cap_cmim w=75u l=66.6u

* CASCODE BIAS
* A narrow diode, so the return keeps about 0.17 V and its cascode as much at slow_cold with
* the state at twice its bias.
xpb pcas pcas VDD VDD sg13_lv_pmos w=0.3u l=10u      $ 0.1 uA
xpbs1 pcas nline VSS VSS sg13_lv_nmos w=2u l=4u
xpbs2 pcas nline VSS VSS sg13_lv_nmos w=2u l=4u
xnba nsa ibias VDD VDD sg13_lv_pmos w=4u l=8u       $ 0.3 uA
xnbb ncas ibias nsa VDD sg13_lv_pmos w=4u l=8u
xnb2 ncas ncas nb1 VSS sg13_lv_nmos w=2u l=1u
xnb1 nb1 nb1 VSS VSS sg13_lv_nmos w=2u l=4u

* RETURN SERVO
* NMOS pair at 0.05 uA, gm an eighth of the return's, so that the Miller capacitor's right
* half-plane zero sits well above the crossover. Its output and the return's gate line are
* separate ports.
xsna nsm ibias VDD VDD sg13_lv_pmos w=4u l=8u       $ 0.3 uA into the tail diode
xsnb nline ibias nsm VDD sg13_lv_pmos w=4u l=8u
xsd1 nline nline VSS VSS sg13_lv_nmos w=2u l=4u     $ six units, the tail is one
xsd2 nline nline VSS VSS sg13_lv_nmos w=2u l=4u
xsd3 nline nline VSS VSS sg13_lv_nmos w=2u l=4u
xsd4 nline nline VSS VSS sg13_lv_nmos w=2u l=4u
xsd5 nline nline VSS VSS sg13_lv_nmos w=2u l=4u
xsd6 nline nline VSS VSS sg13_lv_nmos w=2u l=4u
xst tail nline VSS VSS sg13_lv_nmos w=2u l=4u
xspa load scopy tail VSS sg13_lv_nmos w=4u l=2u      $ 4u/2u, because the exchange does not cancel the servo offset
xspb drive sdiode tail VSS sg13_lv_nmos w=4u l=2u
xsla load load VDD VDD sg13_lv_pmos w=1u l=8u       $ small gate, keeps the mirror pole above the crossover
xsma drive load VDD VDD sg13_lv_pmos w=1u l=8u
xcc gate copy cap_cmim w=25u l=25u                  $ 0.94 pF across the return input, on the gate side of the break

* OUTPUT
xm2a out in m2 VSS sg13_lv_nmos w=0.2u l=8u         $ 1:1 copy of the state current into the comparator
xm2b m2 in VSS VSS sg13_lv_nmos w=0.2u l=8u
xmoa ref rep mo VSS sg13_lv_nmos w=0.2u l=8u        $ the branch bias, the comparator's threshold
xmob mo rep VSS VSS sg13_lv_nmos w=0.2u l=8u

* RESET CLAMP
* A second replica at seven times the branch bias, always on, charges the state to its level
* while RST is high. It is never switched, so neither replica moves at release.
xk1a k1 ibias VDD VDD sg13_lv_pmos w=4u l=8u
xk1b reset ibias k1 VDD sg13_lv_pmos w=4u l=8u
xk2a k2 ibias VDD VDD sg13_lv_pmos w=4u l=8u
xk2b reset ibias k2 VDD sg13_lv_pmos w=4u l=8u
xk3a k3 ibias VDD VDD sg13_lv_pmos w=4u l=8u
xk3b reset ibias k3 VDD sg13_lv_pmos w=4u l=8u
xk4a k4 ibias VDD VDD sg13_lv_pmos w=4u l=8u
xk4b reset ibias k4 VDD sg13_lv_pmos w=4u l=8u
xk5a k5 ibias VDD VDD sg13_lv_pmos w=4u l=8u
xk5b reset ibias k5 VDD sg13_lv_pmos w=4u l=8u
xk6a k6 ibias VDD VDD sg13_lv_pmos w=4u l=8u
xk6b reset ibias k6 VDD sg13_lv_pmos w=4u l=8u
xk7a k7 ibias VDD VDD sg13_lv_pmos w=4u l=8u
xk7b reset ibias k7 VDD sg13_lv_pmos w=4u l=8u
xd1a reset reset d1 VSS sg13_lv_nmos w=0.2u l=8u
xd1b d1 reset VSS VSS sg13_lv_nmos w=0.2u l=8u
xd2a reset reset d2 VSS sg13_lv_nmos w=0.2u l=8u
xd2b d2 reset VSS VSS sg13_lv_nmos w=0.2u l=8u
xd3a reset reset d3 VSS sg13_lv_nmos w=0.2u l=8u
xd3b d3 reset VSS VSS sg13_lv_nmos w=0.2u l=8u
xd4a reset reset d4 VSS sg13_lv_nmos w=0.2u l=8u
xd4b d4 reset VSS VSS sg13_lv_nmos w=0.2u l=8u
xd5a reset reset d5 VSS sg13_lv_nmos w=0.2u l=8u
xd5b d5 reset VSS VSS sg13_lv_nmos w=0.2u l=8u
xd6a reset reset d6 VSS sg13_lv_nmos w=0.2u l=8u
xd6b d6 reset VSS VSS sg13_lv_nmos w=0.2u l=8u
xd7a reset reset d7 VSS sg13_lv_nmos w=0.2u l=8u
xd7b d7 reset VSS VSS sg13_lv_nmos w=0.2u l=8u
xmk in rst reset VSS sg13_lv_nmos w=0.5u l=2u
.ends integrator2

