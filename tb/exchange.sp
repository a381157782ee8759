exchange: static halves of each integrator, state held at the loop's mean points
* One instance of each cell, so that both halves of a sample carry the same mismatch draw.
* The clock source is altered between VDD (phase a) and 0 (phase b). Each state is held by a
* voltage source at the level where a copy of the state diode column carries the loop's mean
* state current, and a 0.1 Hz ac run on that source reads the node conductance.
.option method=gear reltol=1e-4 itl1=1000 itl6=200
.include $ROOT/cells/cobcurrentsigma.spice
.csparam supply={vdd}
vdd vdd 0 {vdd}
vclk clk 0 {vdd}

* INTEGRATOR2, OUTPUTS AT THE COMPARATOR INPUT LEVEL
ib2 b2 0 0.3u
xi2 vdd 0 s2 o2 r2 0 clk b2 dr2 dr2 integrator2
vcmp cmp 0 {vdd-0.5}
vout2 cmp o2 0
vref2 cmp r2 0
icol2 vdd col2 0.2924u
xcol2a col2 col2 col2m 0 sg13_lv_nmos w=0.2u l=8u
xcol2b col2m col2 0 0 sg13_lv_nmos w=0.2u l=8u
ehold2 h2 0 col2 0 1
vhold2 s2 h2 dc 0 ac 1

* INTEGRATOR1, OUTPUT AT INTEGRATOR2'S REPLICA LEVEL
ib1 b1 0 0.3u
xi1 vdd 0 s1 o1 0 clk b1 dr1 dr1 bo1 bo1 integrator1
enext next 0 xi2.rep 0 1
vout1 next o1 0
icol1 vdd col1 0.3u
xcol1a col1 col1 col1m 0 sg13_lv_nmos w=0.2u l=8u
xcol1b col1m col1 0 0 sg13_lv_nmos w=0.2u l=8u
ehold1 h1 0 col1 0 1
vhold1 s1 h1 dc 0 ac 1

.control
foreach point 1 2 3
  if $point = 1
    alter icol1 dc = 0.2u
    alter icol2 dc = 0.321u
    set density = 0.1
  end
  if $point = 2
    alter icol1 dc = 0.3u
    alter icol2 dc = 0.2924u
    set density = 0.5
  end
  if $point = 3
    alter icol1 dc = 0.4u
    alter icol2 dc = 0.279u
    set density = 0.9
  end

  * HALVES
  * The hold source reads the cell's own current into its state node, so the node's
  * conductance is minus its ac current per volt.
  foreach high 1 0
    if $high = 1
      set half = a
      alter vclk dc = $&supply
    else
      set half = b
      alter vclk dc = 0
    end
    op
    let density = $density
    let state1 = v(s1)
    let state2 = v(s2)
    let into1 = i(vhold1)
    let into2 = i(vhold2)
    let out1 = i(vout1)
    let out2 = i(vout2)
    let servo1 = v(xi1.sdiode) - v(xi1.scopy)
    let servo2 = v(xi2.sdiode) - v(xi2.scopy)
    print density state1 state2 into1 into2 out1 out2 servo1 servo2 > exchange_op_{$point}_{$half}.txt
    ac lin 1 0.1 0.1
    let conductance1 = -real(i(vhold1))
    let conductance2 = -real(i(vhold2))
    let transconductance1 = real(i(vout1))
    let transconductance2 = real(i(vout2))
    wrdata exchange_ac_{$point}_{$half}.txt conductance1 transconductance1 conductance2 transconductance2
  end
end
.endc
.end
