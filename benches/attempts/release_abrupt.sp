ARELA preamplifier abrupt release, transient noise ensemble
.include benches/attempts/release_preamp.inc
.include benches/attempts/release_cell.inc
.option method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-18
.param slow=0 t_release=20u t_slow=50u ts_white=100n g_switch=0 g_slow=0
.param tone_1=0 tone_2=0 tone_3=0 tone_4=0 tone_5=0 tone_6=0 tone_7=0 tone_8=0 tone_9=0 tone_10=0 tone_11=0
.param tone_12=0 tone_13=0 tone_14=0 tone_15=0 tone_16=0 tone_17=0 tone_18=0 tone_19=0 tone_20=0 tone_21=0 tone_22=0
.param tone_23=0 tone_24=0 tone_25=0 tone_26=0 tone_27=0 tone_28=0 tone_29=0 tone_30=0 tone_31=0 tone_32=0 tone_33=0
.param tone_34=0 tone_35=0 tone_36=0 tone_37=0 tone_38=0 tone_39=0 tone_40=0 tone_41=0 tone_42=0 tone_43=0

* ENSEMBLE
Xcell1 vdd en enb settle settle_slow sig charge1 release1 release_cell
Xcell2 vdd en enb settle settle_slow sig charge2 release2 release_cell
Xcell3 vdd en enb settle settle_slow sig charge3 release3 release_cell
Xcell4 vdd en enb settle settle_slow sig charge4 release4 release_cell
Xcell5 vdd en enb settle settle_slow sig charge5 release5 release_cell
Xcell6 vdd en enb settle settle_slow sig charge6 release6 release_cell
Xcell7 vdd en enb settle settle_slow sig charge7 release7 release_cell
Xcell8 vdd en enb settle settle_slow sig charge8 release8 release_cell
Xcell9 vdd en enb settle settle_slow sig charge9 release9 release_cell
Xcell10 vdd en enb settle settle_slow sig charge10 release10 release_cell
Xcell11 vdd en enb settle settle_slow sig charge11 release11 release_cell
Xcell12 vdd en enb settle settle_slow sig charge12 release12 release_cell
Xcell13 vdd en enb settle settle_slow sig charge13 release13 release_cell
Xcell14 vdd en enb settle settle_slow sig charge14 release14 release_cell
Xcell15 vdd en enb settle settle_slow sig charge15 release15 release_cell
Xcell16 vdd en enb settle settle_slow sig charge16 release16 release_cell
Xcell17 vdd en enb settle settle_slow sig charge17 release17 release_cell
Xcell18 vdd en enb settle settle_slow sig charge18 release18 release_cell
Xcell19 vdd en enb settle settle_slow sig charge19 release19 release_cell
Xcell20 vdd en enb settle settle_slow sig charge20 release20 release_cell

.control
set num_threads=1

* SIZING
op
let g_switch = abs(i(vrep_a)) / 1m
let g_slow = abs(i(vslow_a)) / 1m
let r_switch_kohm = 1e-3 / g_switch
let r_slow_mohm = 1e-6 / g_slow
set g_switch = "$&g_switch"
set g_slow = "$&g_slow"
print r_switch_kohm r_slow_mohm

* The grid has 30 points an octave from the lower edge of the 50 Hz band, so
* each third of an octave is ten intervals.
noise v(follow) vtest oct 30 44.5449 920440
setplot previous
let power = inoise_spectrum * inoise_spectrum
foreach band 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43
  let j = ($band - 1) * 10
  let area = 0
  while j < $band * 10
    let area = area + 0.5 * (power[j] + power[j + 1]) * (frequency[j + 1] - frequency[j])
    let j = j + 1
  end
  let rms = sqrt(area)
  set rms = "$&rms"
  alterparam tone_$band = $rms
end
let band_total = 0
let j = 0
while j < length(power) - 1
  let band_total = band_total + 0.5 * (power[j] + power[j + 1]) * (frequency[j + 1] - frequency[j])
  let j = j + 1
end
let ota_uvrms = 1e6 * sqrt(band_total)
print ota_uvrms

* REFERENCE .NOISE OF THE ABRUPT RELEASE
* Trapezoid on the squared density from 50 Hz, as in the wake bench
noise v(release1) vsig dec 20 50 100meg
setplot previous
let power = onoise_spectrum * onoise_spectrum
let area = 0
let k = 1
while k < length(power)
  let area = area + 0.5 * (power[k] + power[k - 1]) * (frequency[k] - frequency[k - 1])
  let k = k + 1
end
let noise_release_uv = 1e6 * sqrt(area)
print noise_release_uv

* TRANSIENT ENSEMBLE
alterparam g_switch = $g_switch
alterparam g_slow = $g_slow
reset
save charge1 charge2 charge3 charge4 charge5 charge6 charge7 charge8 charge9 charge10 charge11 charge12 charge13 charge14 charge15 charge16 charge17 charge18 charge19 charge20
tran 0.1u 50u
set sum = 0
set sum_sq = 0
foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  meas tran charge_avg avg v(charge$cell) from=30u to=50u
  let charge_uv = 1e6 * charge_avg
  echo cell $cell charge_uv $&charge_uv
  let sum = $sum + charge_uv
  let sum_sq = $sum_sq + charge_uv * charge_uv
  set sum = "$&sum"
  set sum_sq = "$&sum_sq"
end
let tran_mean_uv = $sum / 20
let tran_sigma_uv = sqrt(($sum_sq - 20 * tran_mean_uv * tran_mean_uv) / 19)
print tran_sigma_uv tran_mean_uv
.endc
.end
