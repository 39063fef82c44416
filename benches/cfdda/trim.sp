* CFDDA trim codes: unity follower (Rf = 20 kOhm from OUT to X, 10 pF || 100 kOhm to
* VREF = 0.9 V), inputs at VREF, TRIM set statically to each code 0 to 7 in turn. Hand-written.
* For each code it prints iq_ua (the block's supply current), isb_error_pct (the output pair's
* standby current, the mean of MP26's and MN27's drain currents, against the plan's
* I_SB(code) = 1.0 uA + code x 0.25 uA), isb_own_ua and own_error_pct (the block's own I_SB,
* the currents of the two class-AB stacks' diodes MSP1 and MSN1 added, and the output pair's
* current against it) and pm_deg (the current-feedback loop, broken between OUT and Rf with a
* Tian probe, as in the follower bench). The currents are read by device name, so the bench
* needs the schematic's names. Under the tempco bench (variable tempco_subset) it runs codes 4
* and 7 alone.
.param vref=0.9
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vin1 IN1 0 {vref}
Vin2 IN2 0 {vref}
Vin3 IN3 0 {vref}
Vref REF 0 {vref}
Vt2 T2 0 0
Vt1 T1 0 0
Vt0 T0 0 0
Xdut VDD 0 IN1 IN2 IN3 X OUT PD T2 T1 T0 OK cfdda
* current-feedback loop probe between OUT and Rf
Vc OUT NRF dc 0 ac 0
Ic 0 NRF dc 0 ac 0
Rf NRF X 20k
CL OUT 0 10p
RL OUT REF 100k

* the supply, for the trim bits
.csparam vdd_v = {vdd}

.control
* every AC run keeps its operating point as a plot of its own, op1 to op16
option keepopinfo
let acruns = 0
foreach code 0 1 2 3 4 5 6 7
  if $?tempco_subset
    if $code < 4 | $code = 5 | $code = 6
      continue
    end
  end
  let cn = $code
  let b2 = floor(cn/4)
  let b1 = floor((cn - 4*b2)/2)
  let b0 = cn - 4*b2 - 2*b1
  * every bit set high is at VDD
  let v2 = b2*vdd_v
  let v1 = b1*vdd_v
  let v0 = b0*vdd_v
  alter Vt2 dc = $&v2
  alter Vt1 dc = $&v1
  alter Vt0 dc = $&v0
  alter @Vc[acmag] = 1
  alter @Ic[acmag] = 0
  ac dec 50 1k 100meg
  set first = $curplot
  let acruns = acruns + 1
  * the operating point of that AC run; the device currents read the same one
  set op_plot = op$&acruns
  let iq_ua = -{$op_plot}.i(Vdd)*1e6
  let ip = abs(@m.xdut.xbuf.xmp26.msky130_fd_pr__pfet_g5v0d10v5[id])
  let in = abs(@m.xdut.xbuf.xmn27.msky130_fd_pr__nfet_g5v0d10v5[id])
  let isb_ua = 1.0 + 0.25*cn
  let iout_ua = 0.5*(ip + in)*1e6
  let isb_error_pct = 100*(iout_ua/isb_ua - 1)
  * the block's own I_SB, the two class-AB stacks together, each carrying I_SB/2
  let isp = abs(@m.xdut.xbuf.xmsp1.msky130_fd_pr__pfet_g5v0d10v5[id])
  let isn = abs(@m.xdut.xbuf.xmsn1.msky130_fd_pr__nfet_g5v0d10v5[id])
  let isb_own_ua = (isp + isn)*1e6
  let own_error_pct = 100*(iout_ua/isb_own_ua - 1)
  print iq_ua iout_ua isb_error_pct isb_own_ua own_error_pct
  alter @Vc[acmag] = 0
  alter @Ic[acmag] = 1
  ac dec 50 1k 100meg
  let acruns = acruns + 1
  alter @Ic[acmag] = 0
  let t = -1/(1 - 1/(2*({$first}.i(Vc)*v(NRF) - {$first}.v(NRF)*i(Vc)) - {$first}.v(NRF) - i(Vc)))
  let tmag = db(t)
  let tph = 180/pi*cph(t)
  meas ac cf_ugf WHEN tmag=0 CROSS=1
  meas ac cf_ph FIND tph AT=cf_ugf
  let pm_deg = 180 + cf_ph
  print pm_deg
end
.endc
.end
