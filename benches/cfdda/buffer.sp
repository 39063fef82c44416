* CFDDA buffer alone: unity feedback, loop broken at FB with a Tian probe, 10 pF || 100 kOhm to 0.9 V
* Hand-written. The bias subcircuit feeds it, so I0 follows the corner as it does in the block.
* Prints iq_ua, pm_deg, ugf_khz and gm_db (gain margin) at trim code 0, then at code 4; then,
* at code 4, pm_deg, ugf_khz and gm_db with OUT 0.5 V below VDD and 20 kOhm from OUT to 1.1 V,
* and with OUT at 0.3 V and 20 kOhm to 0.7 V: the load and current that Rf and Rg put on OUT at
* gain 8 with IN1 at 1.1 V and near the bottom of the range.
.param vin=0.9
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vin IN 0 {vin}
Vt2 T2 0 0
Vt1 T1 0 0
Vt0 T0 0 0
Xbias VDD 0 NB PB PD OFF cfdda_bias
Xbuf VDD 0 IN X OUT NB PB T2 T1 T0 OFF cfdda_buf
* Tian probe: Vi in series from OUT to the input side X, Ii into X
Vi OUT X dc 0 ac 0
Ii 0 X dc 0 ac 0
CL OUT 0 10p
RL OUT REF 100k
Vref REF 0 0.9
* the feedback network's load, open until the last two runs
RX OUT XL 1e12
VXL XL 0 0.9

* the supply, for code 4's bit and the run near the top
.csparam vdd_v = {vdd}

.control
* every AC run keeps its operating point as a plot of its own, op1 to op8
option keepopinfo
* runs: 0 and 1 codes 0 and 4 at rest, 2 near the top, 3 near the bottom
foreach run 0 1 2 3
  if $run = 1
    alter Vt2 dc = $&vdd_v
  end
  if $run = 2
    let vtop = vdd_v - 0.5
    alter Vin dc = $&vtop
    alter VXL dc = 1.1
    alter RX = 20k
  end
  if $run = 3
    alter Vin dc = 0.3
    alter VXL dc = 0.7
  end
  alter @Vi[acmag] = 1
  alter @Ii[acmag] = 0
  ac dec 200 1k 100meg
  set first = $curplot
  if $run < 2
    let op_number = 2*$run + 1
    set op_plot = op$&op_number
    let iq_ua = -{$op_plot}.i(Vdd)*1e6
    print iq_ua
  end
  alter @Vi[acmag] = 0
  alter @Ii[acmag] = 1
  ac dec 200 1k 100meg
  let t = -1/(1 - 1/(2*({$first}.i(Vi)*v(X) - {$first}.v(X)*i(Vi)) - {$first}.v(X) - i(Vi)))
  let tmag = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf WHEN tmag=0 CROSS=1
  meas ac ph_ugf FIND tph AT=ugf
  let pm_deg = 180 + ph_ugf
  let ugf_khz = ugf/1e3
  * gain margin: the largest |T| where the phase is past -180 degrees; where it never gets
  * there within the sweep, the margin printed is the lower bound -|T(100 MHz)|
  let past = tph lt -180
  let gmax = vecmax(past*tmag + (1 - past)*(-1000))
  let tend = tmag[length(tmag)-1]
  if tend > gmax
    let gmax = tend
  end
  let gm_db = -gmax
  print pm_deg ugf_khz gm_db
end
.endc
.end
