arela_gain loop gain by Tian injection at the amplifier output

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref_src vref_src 0 {vdd/2}
Rref vref_src vref 1k
Cref vref 0 20p

* ENABLE
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Venb enb_drive 0 0
Renb enb_drive enb 1k

* TRIM CURRENT
Igain gain_sink 0 1u
Rgain ib gain_sink 1k
XCw_ib ib 0 cparasitic c=40f

* INPUT FROM THE PREAMPLIFIER
Vin in_drive vref_src dc 0 ac 0
Rin in_drive in 100k
XCw_in in 0 cparasitic c=40f

* LOOP ASSEMBLED FROM THE CELL'S OWN PARTS
* The probe sits between the output stage (drive) and everything the output pin carries
* (feedback network, park switch, load).
Xamp in inn drive ib en enb vdd 0 arela_gain_amp
Vprobe out drive dc 0 ac 0
Iprobe 0 out dc 0 ac 0
Xfeedback out inn vref 0 arela_gain_feedback
XMpark_n out enb vref 0 sg13_lv_nmos w=1u l=0.5u ng=1
XMpark_p out en vref vdd sg13_lv_pmos w=1u l=0.5u ng=1
Cload out 0 1p

* CLOSED-LOOP CELL ON THE SAME INPUT
* Its response is compared with the assembled loop to show that the two are one circuit.
Igain_cell gain_sink_cell 0 1u
Rgain_cell ib_cell gain_sink_cell 1k
XCw_ib_cell ib_cell 0 cparasitic c=40f
Xcell in out_cell out_cell vref ib_cell en enb vdd 0 arela_gain
Cload_cell out_cell 0 1p

.option method=gear reltol=1e-4

.control
setplot new
set store = $curplot
let unity = 0
let margin = 0
let loop_dc = 0
let peak = 0
let mismatch = 0

foreach tag 049 148
  alter igain dc = $tag*1e-8
  alter igain_cell dc = $tag*1e-8

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1 10meg
  set voltage_run = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 10meg
  set current_run = $curplot
  alter iprobe acmag = 0
  alter vin acmag = 1
  ac dec 40 1 10meg
  let closed = vdb(out)
  let peak = vecmax(closed) - closed[0]
  let mismatch = vecmax(abs(closed - vdb(out_cell)))
  let {$store}.peak = peak
  let {$store}.mismatch = mismatch
  alter vin acmag = 0

  let a = {$voltage_run}.i(vprobe)
  let b = {$voltage_run}.v(out)
  let c = {$current_run}.i(vprobe)
  let d = {$current_run}.v(out)
  let loop = -1/(1 - 1/(2*(a*d - b*c) + b + c))
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  let unity = 0
  meas ac unity when loop_db=0 fall=1
  let margin = -1000
  meas ac phase_at_unity find loop_deg when loop_db=0 fall=1
  let margin = 180 + phase_at_unity
  let {$store}.unity = unity
  let {$store}.margin = margin
  let {$store}.loop_dc = loop_db[0]
  setplot $store

  if unity > 0
    let pm_deg_{$tag} = margin
    let unity_khz_{$tag} = unity/1e3
    print pm_deg_{$tag} unity_khz_{$tag}
  end
  let loop_dc_db_{$tag} = loop_dc
  let peak_db_{$tag} = peak
  let cell_mismatch_db_{$tag} = mismatch
  print loop_dc_db_{$tag} peak_db_{$tag} cell_mismatch_db_{$tag}
end
.endc
.end
