arela_gain wake-up from power-down

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref_src vref_src 0 {vdd/2}
Rref vref_src vref 1k
Cref vref 0 20p

* ENABLE, RISING AT 0
* The DC values give the enabled operating point, the PWL the wake-up from power-down.
Ven en_drive 0 dc {vdd} PWL(0 0 20n {vdd})
Ren en_drive en 1k
Venb enb_drive 0 dc 0 PWL(0 {vdd} 20n 0)
Renb enb_drive enb 1k

* TRIM CURRENT, GATED WITH EN
Igain gain_sink 0 dc 1u PWL(0 0 1u 1u)
Rgain ib gain_sink 1k
XCw_ib ib 0 cparasitic c=40f

* INPUT FROM THE PREAMPLIFIER
Vin in_drive vref_src dc 0
Rin in_drive in 100k
XCw_in in 0 cparasitic c=40f

* LOAD
Cload out 0 1p

Xgain in out out vref ib en enb vdd 0 arela_gain

.option method=gear reltol=1e-4 noinit

.control
save out vref
setplot new
set store = $curplot
let final = 0
let excursion = 0
let settle_50mv = 0
let settle_1mv = 0
let settle_10mv = 0

foreach current 100 049
  let level = $current*1e-8
  alter igain dc = $&level
  alter igain pwl = [ 0 0 1u $&level ]
  op
  let {$store}.final = v(out) - v(vref)
  setplot $store

  tran 0.1u 300u
  let error = abs(out - vref - {$store}.final)*1e3
  let {$store}.excursion = vecmax(error)
  let settle_50mv = 0
  let settle_1mv = 0
  let settle_10mv = 0
  meas tran settle_50mv when error=50 fall=last
  meas tran settle_10mv when error=10 fall=last
  meas tran settle_1mv when error=1 fall=last
  let {$store}.settle_50mv = settle_50mv
  let {$store}.settle_1mv = settle_1mv
  let {$store}.settle_10mv = settle_10mv
  setplot $store

  let excursion_mv_{$current} = excursion
  print excursion_mv_{$current}
  if settle_1mv > 0
    let settle_1mv_us_{$current} = settle_1mv*1e6
    print settle_1mv_us_{$current}
  end
  if settle_50mv > 0
    let settle_50mv_us_{$current} = settle_50mv*1e6
    print settle_50mv_us_{$current}
    if settle_10mv > settle_50mv
      let tau_us_{$current} = (settle_10mv - settle_50mv)*1e6/ln(5)
      print tau_us_{$current}
    end
  end
end
.endc
.end
