input path block check

vdd vdd 0 {vdd}
.csparam supply={vdd}

* PHOTODIODE
ipd iin 0 dc 0.5u ac 1
cpd iin 0 2p

* BIAS TREE STAND-IN
vtree tree 0 {vdd}
ibstage tree bstage 0.2u
ibmirror tree bmirror 0.2u

* PATH
xstage vdd 0 iin mid boost boost bstage input_stage
xmirror vdd 0 mid out dump rst bmirror bstage input_mirror

* SUMMING NODE AND RESET
vout out 0 0.55
vdump dump 0 0
vrst rst 0 0
hsense sense 0 vout 1

* Plain Newton needs more than the default 100 iterations on the 0.1 uA nodes,
* and the noise analysis has no gmin-stepping fallback.
.option itl1=500

.control

* DC TRANSFER
foreach mv 370 550 730
  let vset = $mv/1000
  alter vout dc = $&vset
  dc ipd 0.1u 0.9u 0.1u
  let iout = i(vout)
  let isrc = 1e-7 + 1e-7*vector(9)
  let ratio = iout/isrc
  let slope = (iout[8] - iout[0])/(isrc[8] - isrc[0])
  let offset_na = 1e9*(iout[0] - slope*isrc[0])
  let bow = 1e9*abs(iout - slope*isrc - 1e-9*offset_na)
  let bow_max = vecmax(bow)
  let ratio_low = ratio[0]
  let ratio_high = ratio[8]
  echo "ratio_100na_{$mv}mv = $&ratio_low"
  echo "ratio_900na_{$mv}mv = $&ratio_high"
  echo "slope_{$mv}mv = $&slope"
  echo "offset_{$mv}mv_na = $&offset_na"
  echo "nonlinearity_{$mv}mv_na = $&bow_max"
  if $mv = 370
    let iin_low = vecmin(v(iin))
    let iin_high = vecmax(v(iin))
    echo "iin_voltage_min_v = $&iin_low"
    echo "iin_voltage_max_v = $&iin_high"
    set ratio_low_370 = "$&ratio_low"
    set ratio_high_370 = "$&ratio_high"
  end
  if $mv = 730
    let swing_low = 100*(ratio_low - $ratio_low_370)
    let swing_high = 100*(ratio_high - $ratio_high_370)
    echo "swing_change_100na_pct = $&swing_low"
    echo "swing_change_900na_pct = $&swing_high"
  end
end

* SUPPLY CURRENT
alter vout dc = 0.55
foreach na 0 100 500 900
  let iset = $na*1e-9
  alter ipd dc = $&iset
  op
  let idd_ua = -1e6*i(vdd)
  let total_ua = idd_ua - 1e6*i(vtree)
  echo "supply_current_{$na}na_ua = $&idd_ua"
  echo "supply_with_bias_{$na}na_ua = $&total_ua"
end

* BIAS PORTS
let stage_port_v = v(bstage)
let mirror_port_v = v(bmirror)
echo "stage_bias_port_v = $&stage_port_v"
echo "mirror_bias_port_v = $&mirror_port_v"

* RESET DUMP
alter vrst dc = $&supply
foreach na 100 900
  let iset = $na*1e-9
  alter ipd dc = $&iset
  op
  let rst_out_pa = 1e12*i(vout)
  let rst_dump_na = 1e9*i(vdump)
  echo "rst_out_current_{$na}na_pa = $&rst_out_pa"
  echo "rst_dump_current_{$na}na_na = $&rst_dump_na"
end
alter vrst dc = 0

* NOISE
* The output current is read through hsense at 1 V/A, so the input-referred
* spectrum of ipd comes out in A/rtHz.
alter ipd dc = 0.5u
noise v(sense) ipd dec 50 10 1k
let input_noise_pa = 1e12*inoise_total
echo "input_noise_pa = $&input_noise_pa"
setplot previous
let points = length(inoise_spectrum)
let density_10hz = 1e15*inoise_spectrum[0]
let density_1khz = 1e15*inoise_spectrum[points-1]
echo "noise_density_10hz_fa = $&density_10hz"
echo "noise_density_1khz_fa = $&density_1khz"
.endc

.end
