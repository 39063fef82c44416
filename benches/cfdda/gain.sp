* CFDDA at gains 1, 2, 4 and 8: Rg from X to VREF, Rf = 20 kOhm, 10 pF || 100 kOhm to VREF, code 4
* Hand-written, on the follower bench's block and its copy from parts for the X loop, with one
* loop over the gains. Prints, at each gain, the gain at 1 kHz and bw_khz; pm_deg (the
* current-feedback loop) at gains 2, 4 and 8, and pm at gain 1; x_loop_pm_deg at gains 1 and 8,
* and xpm at 2 and 4; and bw_ratio, gain 4's bandwidth over gain 1's. Under the tempco bench
* (variable tempco_subset) it runs gains 1 and 8 alone, and prints no bw_ratio.
.param vref=0.9
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vin1 IN1 0 dc {vref} ac 0
Vin2 IN2 0 {vref}
Vin3 IN3 0 {vref}
Vref REF 0 {vref}
Vt2 T2 0 {vdd}
Vt1 T1 0 0
Vt0 T0 0 0
Xdut VDD 0 IN1 IN2 IN3 X OUT PD T2 T1 T0 OK cfdda
* current-feedback loop probe between OUT and Rf
Vc OUT NRF dc 0 ac 0
Ic 0 NRF dc 0 ac 0
Rf NRF X 20k
Rg X REF 1e12
CL OUT 0 10p
RL OUT REF 100k

* the copy from parts, with the X-loop probe between X and MP4's gate; it has its own IN1 and
* supply, so that one AC run carries an excitation of the block and one of the copy
Vddp VDDP 0 {vdd}
Vin1p IN1P 0 {vref}
Xpb VDDP 0 NBP PBP PD OFFP cfdda_bias
Xpf VDDP 0 IN1P IN2 IN3 XP4 XP ZP NBP PBP PD PTP CPTP VDDP VDDP cfdda_fe
Xpo VDDP 0 ZP OUTP OUTP NBP PBP T2 T1 T0 OFFP cfdda_buf
Vx XP XP4 dc 0 ac 0
Ix 0 XP4 dc 0 ac 0
Rfp OUTP XP 20k
Rgp XP REF 1e12
CLP OUTP 0 10p
RLP OUTP REF 100k
* Without this hint, ngspice's operating point put the copy in a false state at
* ff_85_3v6_rchigh (ZP at VSS, OUTP at VDD, the buffer's output gates a volt below VSS,
* 177 uA), with nodes beyond the rails that no junction diode of the schematic clamps; a ramp
* of VDD from 0 V does not reach it. The hint starts the copy where the follower rests. The
* same hint on OUT moved the block itself into another false state at ss_m40_3v6, so the
* block gets none.
.nodeset v(OUTP)={vref} v(ZP)={vref}

.control
foreach gain 1 2 4 8
  if $?tempco_subset
    if $gain = 2 | $gain = 4
      continue
    end
  end
  if $gain = 1
    let rg = 1e12
  else
    let rg = 20000/($gain - 1)
  end
  alter Rg = $&rg
  alter Rgp = $&rg

  * the block from IN1, and the copy's X loop by voltage
  alter @Vin1[acmag] = 1
  alter @Vx[acmag] = 1
  ac dec 50 1k 100meg
  set by_v = $curplot
  alter @Vin1[acmag] = 0
  alter @Vx[acmag] = 0
  let g = db(v(OUT))
  meas ac g0 FIND g AT=1k
  let gain = 10^(g0/20)
  print gain
  let g3 = g0 - 3
  meas ac bw WHEN g=g3 CROSS=1
  let bw_khz = bw/1e3
  print bw_khz
  if $gain = 1
    set bw1 = "$&bw"
  end
  if $gain = 4
    set bw4 = "$&bw"
  end

  * the block's current-feedback loop by voltage, and the copy's X loop by current
  alter @Vc[acmag] = 1
  alter @Ix[acmag] = 1
  ac dec 50 1k 100meg
  set by_i = $curplot
  alter @Vc[acmag] = 0
  alter @Ix[acmag] = 0

  * the block's current-feedback loop by current
  alter @Ic[acmag] = 1
  ac dec 50 1k 100meg
  alter @Ic[acmag] = 0

  * current-feedback loop: Tian probe between OUT and Rf
  let t = -1/(1 - 1/(2*({$by_i}.i(Vc)*v(NRF) - {$by_i}.v(NRF)*i(Vc)) - {$by_i}.v(NRF) - i(Vc)))
  let tmag = db(t)
  let tph = 180/pi*cph(t)
  meas ac cf_ugf WHEN tmag=0 CROSS=1
  meas ac cf_ph FIND tph AT=cf_ugf
  if $gain = 1
    let pm = 180 + cf_ph
    print pm
  else
    let pm_deg = 180 + cf_ph
    print pm_deg
  end

  * X loop of the copy: Tian probe at MP4's gate
  let t = -1/(1 - 1/(2*({$by_v}.i(Vx)*{$by_i}.v(XP4) - {$by_v}.v(XP4)*{$by_i}.i(Vx)) - {$by_v}.v(XP4) - {$by_i}.i(Vx)))
  let tmag = db(t)
  let tph = 180/pi*cph(t)
  meas ac x_ugf WHEN tmag=0 CROSS=LAST
  meas ac x_ph FIND tph AT=x_ugf
  if $gain = 1 | $gain = 8
    let x_loop_pm_deg = 180 + x_ph
    print x_loop_pm_deg
  else
    let xpm = 180 + x_ph
    print xpm
  end
end
if $?tempco_subset = 0
  let bw_ratio = $bw4/$bw1
  print bw_ratio
end
.endc
.end
