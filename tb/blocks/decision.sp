decision path: comparator and retiming latch

.param period=1953.125n first_edge=1u
.param mode=0 prev=1 trial=0
.csparam supply={vdd}
* A tight truncation error (trtol), a 1 Tohm shunt on every node (1 pA at 1 V)
* and a 2 ns step limit in every tran avoid timestep-too-small aborts when
* the latch snaps in the middle of a long step.
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

* SUPPLIES
vdd_comp vdd_comp 0 pwl(0 0 200n {vdd})
vdd_latch vdd_latch 0 pwl(0 0 200n {vdd})
vdd_load vdd_load 0 pwl(0 0 200n {vdd})

* CLOCK AND RESET
vclk clk_source 0 pulse(0 {vdd} {first_edge} 2n 2n {period/2-2n} {period})
rclk clk_source clk 500
cwire_clk clk 0 20f
vrst rst 0 pwl(0 {vdd} 2100n {vdd} 2102n 0 58120n 0 58122n {vdd} 60770n {vdd} 60772n 0)

* INPUT CURRENTS
* Sequence values are in nA. In mode 1 the sinks step from a 100 nA
* difference of sign prev to the difference trial, for the offset search.
vseq_p seq_p 0 pwl(0 0 400n 300
+ 1996.562n 300 2006.562n 300
+ 3949.688n 300 3959.688n 300
+ 5902.812n 300 5912.812n 300
+ 7855.938n 300 7865.938n 300
+ 9809.062n 300 9819.062n 300
+ 11762.188n 300 11772.188n 300
+ 13715.312n 300 13725.312n 300
+ 15668.438n 300 15678.438n 300
+ 17621.562n 300 17631.562n 300
+ 19574.688n 300 19584.688n 300
+ 21527.812n 300 21537.812n 300
+ 23480.938n 300 23490.938n 300
+ 25434.062n 300 25444.062n 100
+ 27387.188n 100 27397.188n 500
+ 29340.312n 500 29350.312n 100
+ 31293.438n 100 31303.438n 500
+ 33246.562n 500 33256.562n 200
+ 35199.688n 200 35209.688n 201
+ 37152.812n 201 37162.812n 400
+ 39105.938n 400 39115.938n 401
+ 41059.062n 401 41069.062n 150
+ 43012.188n 150 43022.188n 451
+ 44965.312n 451 44975.312n 300
+ 46918.438n 300 46928.438n 300
+ 48871.562n 300 48881.562n 300
+ 50824.688n 300 50834.688n 300
+ 52777.812n 300 52787.812n 300
+ 54730.938n 300 54740.938n 300)
vseq_n seq_n 0 pwl(0 0 400n 300
+ 1996.562n 300 2006.562n 400
+ 3949.688n 400 3959.688n 200
+ 5902.812n 200 5912.812n 330
+ 7855.938n 330 7865.938n 270
+ 9809.062n 270 9819.062n 310
+ 11762.188n 310 11772.188n 290
+ 13715.312n 290 13725.312n 303
+ 15668.438n 303 15678.438n 297
+ 17621.562n 297 17631.562n 301
+ 19574.688n 301 19584.688n 299
+ 21527.812n 299 21537.812n 299
+ 23480.938n 299 23490.938n 301
+ 25434.062n 301 25444.062n 200
+ 27387.188n 200 27397.188n 400
+ 29340.312n 400 29350.312n 400
+ 31293.438n 400 31303.438n 200
+ 33246.562n 200 33256.562n 201
+ 35199.688n 201 35209.688n 200
+ 37152.812n 200 37162.812n 401
+ 39105.938n 401 39115.938n 400
+ 41059.062n 400 41069.062n 151
+ 43012.188n 151 43022.188n 450
+ 44965.312n 450 44975.312n 300.5
+ 46918.438n 300.5 46928.438n 299.5
+ 48871.562n 299.5 48881.562n 400
+ 50824.688n 400 50834.688n 400
+ 52777.812n 400 52787.812n 400
+ 54730.938n 400 54740.938n 400)
vramp ramp 0 pwl(0 0 200n 0 400n 1)
bsink_p inp 0 i = 1e-9*v(ramp)*({mode} < 0.5 ? v(seq_p) : (time < 3950n ? 300-50*{prev} : 300-{trial}/2))
bsink_n inn 0 i = 1e-9*v(ramp)*({mode} < 0.5 ? v(seq_n) : (time < 3950n ? 300+50*{prev} : 300+{trial}/2))
cwire_p inp 0 5f
cwire_n inn 0 5f

* DEVICES UNDER TEST
xcomp vdd_comp 0 inp inn clk rst q q_n comparator
xlatch vdd_latch 0 q q_n clk rst b b_n dout retiming_latch

* LOADS
cwire_b b 0 10f
cwire_bb b_n 0 10f
xdriver_b_p driver_b b vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u
xdriver_b_n driver_b b 0 0 sg13_lv_nmos w=1u l=0.13u
xdriver_bb_p driver_bb b_n vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u
xdriver_bb_n driver_bb b_n 0 0 sg13_lv_nmos w=1u l=0.13u
cdout dout 0 20f
cpin dout 0 1p    ; DOUT pad stand-in

.control
set noaskquit
let cycles = 28
let period = 1953.125n
let first = 1u
let half = supply/2

* SEQUENCE
tran 1n 63u 0 2n

let wrong = 0
let glitches = 0
let swing_max = 0
let delay_b_max = 0
let delay_b_min = 1
let delay_q_max = 0
let delay_q_min = 1
let delay_dout_max = 0
let finest = 1e3
let q_last = 0
let b_last = 0
let k = 1
while k le cycles
  let t_rise = first + k*period
  let t_probe = t_rise - 10n
  meas tran sink_p find v(seq_p) at=$&t_probe
  meas tran sink_n find v(seq_n) at=$&t_probe
  let expect = sink_n gt sink_p

  let t_early = t_rise + 100n
  let t_late = t_rise + period/2 - 10n
  let t_next = t_rise + period - 20n
  meas tran q_early find v(q) at=$&t_early
  meas tran q_late find v(q) at=$&t_late
  meas tran b_next find v(b) at=$&t_next
  let miss = abs((q_early gt half) - expect) + abs((q_late gt half) - expect) + abs((b_next gt half) - expect)
  if miss gt 0
    let wrong = wrong + 1
    echo "cycle $&k wrong: sink_p $&sink_p nA sink_n $&sink_n nA q $&q_early $&q_late b $&b_next"
  else
    let finest = min(finest, abs(sink_n - sink_p))
  end

  meas tran clk_up when v(clk)=$&half td=$&t_probe rise=1
  let t_fall = t_rise + period/2 - 1n
  meas tran clk_down when v(clk)=$&half td=$&t_fall fall=1
  meas tran b_max max v(b) from=$&clk_up to=$&clk_down
  meas tran b_min min v(b) from=$&clk_up to=$&clk_down
  let swing = b_max - b_min
  let swing_max = max(swing_max, swing)
  if swing gt 0.05
    let glitches = glitches + 1
    echo "cycle $&k b moves while clk is high: $&b_min to $&b_max V"
  end

  if (q_late gt half) ne q_last
    meas tran q_edge when v(q)=$&half td=$&clk_up cross=1
    let delay_q_max = max(delay_q_max, q_edge - clk_up)
    let delay_q_min = min(delay_q_min, q_edge - clk_up)
  end
  if (b_next gt half) ne b_last
    meas tran b_edge when v(b)=$&half td=$&clk_down cross=1
    let delay_b_max = max(delay_b_max, b_edge - clk_down)
    let delay_b_min = min(delay_b_min, b_edge - clk_down)
    meas tran dout_edge when v(dout)=$&half td=$&clk_down cross=1
    let delay_dout_max = max(delay_dout_max, dout_edge - clk_down)
  end
  let q_last = q_late gt half
  let b_last = b_next gt half
  let k = k + 1
end

echo "wrong_decisions = $&wrong"
echo "finest_correct_na = $&finest"
let delay_q_ns = delay_q_max/1n
let delay_b_max_ns = delay_b_max/1n
let delay_b_min_ns = delay_b_min/1n
echo "delay_clk_rise_to_q_max_ns = $&delay_q_ns"
let delay_q_min_ns = delay_q_min/1n
echo "delay_clk_rise_to_q_min_ns = $&delay_q_min_ns"
echo "delay_clk_fall_to_b_max_ns = $&delay_b_max_ns"
echo "delay_clk_fall_to_b_min_ns = $&delay_b_min_ns"
let delay_dout_ns = delay_dout_max/1n
echo "delay_clk_fall_to_dout_max_ns = $&delay_dout_ns"
let swing_mv = swing_max/1m
echo "b_moves_while_clk_high = $&glitches"
echo "b_swing_while_clk_high_max_mv = $&swing_mv"

* KICKBACK AT A 10 NA DECISION
let t_rise = first + 5*period
let t_before = t_rise - 5n
let t_after = t_rise + 300n
let t_settled = t_rise + 200n
let input_diff = v(inp) - v(inn)
meas tran inp_before find v(inp) at=$&t_before
meas tran inp_max max v(inp) from=$&t_rise to=$&t_after
meas tran inp_min min v(inp) from=$&t_rise to=$&t_after
meas tran diff_before find input_diff at=$&t_before
meas tran diff_max max input_diff from=$&t_rise to=$&t_after
meas tran diff_min min input_diff from=$&t_rise to=$&t_after
meas tran diff_settled find input_diff at=$&t_settled
let kick_mv = max(abs(inp_max - inp_before), abs(inp_min - inp_before))/1m
let kick_diff_mv = max(abs(diff_max - diff_before), abs(diff_min - diff_before))/1m
let kick_left_mv = abs(diff_settled - diff_before)/1m
let inp_mv = inp_before/1m
echo "input_common_mode_mv = $&inp_mv"
echo "kickback_inp_mv = $&kick_mv"
echo "kickback_differential_mv = $&kick_diff_mv"
echo "kickback_differential_after_200ns_mv = $&kick_left_mv"

* RESET
let rst_misses = 0
meas tran q_before find v(q) at=58.05u
meas tran b_before find v(b) at=58.05u
let rst_misses = rst_misses + (q_before lt half) + (b_before lt half)
meas tran q_reset find v(q) at=58.2u
meas tran qb_reset find v(q_n) at=58.2u
meas tran b_reset find v(b) at=58.2u
meas tran bb_reset find v(b_n) at=58.2u
meas tran dout_reset find v(dout) at=58.2u
let rst_misses = rst_misses + (q_reset gt half) + (qb_reset lt half) + (b_reset gt half) + (bb_reset lt half) + (dout_reset gt half)
meas tran q_held find v(q) at=59.69u
meas tran b_held find v(b) at=60.67u
meas tran dout_held find v(dout) at=60.67u
let rst_misses = rst_misses + (q_held gt half) + (b_held gt half) + (dout_held gt half)
meas tran q_released find v(q) at=61.65u
meas tran b_released find v(b) at=62.63u
let rst_misses = rst_misses + (q_released lt half) + (b_released lt half)
echo "reset_misses = $&rst_misses"
meas tran reset_to_b_edge when v(b)=$&half td=58.12u fall=1
let reset_to_b_ns = (reset_to_b_edge - 58.121u)/1n
echo "delay_rst_to_b_ns = $&reset_to_b_ns"

* SUPPLY CURRENT
let t_start = first + 2*period
let t_stop = first + 26*period
let sink_total = 1n*(v(seq_p) + v(seq_n))
meas tran comp_total avg i(vdd_comp) from=$&t_start to=$&t_stop
meas tran latch_total avg i(vdd_latch) from=$&t_start to=$&t_stop
meas tran sink_avg avg sink_total from=$&t_start to=$&t_stop
let comp_ua = (-comp_total - sink_avg)/1u
let comp_with_loads_ua = -comp_total/1u
let latch_ua = -latch_total/1u
echo "supply_comparator_ua = $&comp_ua"
echo "supply_comparator_with_input_currents_ua = $&comp_with_loads_ua"
echo "supply_latch_ua = $&latch_ua"
let t_high = first + 3.25*period
let t_low = first + 3.75*period
meas tran comp_high find i(vdd_comp) at=$&t_high
meas tran comp_low find i(vdd_comp) at=$&t_low
meas tran sink_high find sink_total at=$&t_high
meas tran sink_low find sink_total at=$&t_low
meas tran latch_high find i(vdd_latch) at=$&t_high
meas tran latch_low find i(vdd_latch) at=$&t_low
let comp_static_na = max(-comp_high - sink_high, -comp_low - sink_low)/1n
let latch_static_na = max(-latch_high, -latch_low)/1n
echo "static_comparator_na = $&comp_static_na"
echo "static_latch_na = $&latch_static_na"

* OFFSET SEARCH
set half = "$&half"
alterparam mode=1
foreach previous 1 -1
  alterparam prev=$previous
  set low = -200
  set high = 200
  set step = 0
  while $step lt 16
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam trial=$middle
    reset
    tran 1n 5.2u 0 2n
    meas tran q_trial find v(q) at=5.006u
    if q_trial gt $half
      set high = $middle
    else
      set low = $middle
    end
    let step = $step + 1
    set step = "$&step"
  end
  let input_diff = v(inp) - v(inn)
  meas tran diff_trial find input_diff at=4.901u
  let threshold = ($low + $high)/2
  set threshold_$previous = "$&threshold"
  let diff_mv = diff_trial/1m
  set diff_mv_$previous = "$&diff_mv"
end
let offset_na = ($threshold_1 + $threshold_-1)/2
let hysteresis_na = $threshold_-1 - $threshold_1
let offset_mv = ($diff_mv_1 + $diff_mv_-1)/2
echo "offset_na = $&offset_na"
echo "offset_mv = $&offset_mv"
echo "hysteresis_na = $&hysteresis_na"
.endc

.end
