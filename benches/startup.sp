* startup: bias_banba settling after a 10 us supply ramp, both supply orders

* ramp timing
.param t_ramp=10u t_vcc=1u t_logic=11u
.csparam vcc_final = {vdd}
.csparam ramp_time = {t_ramp}

* supplies
Vcc vcc 0 pwl(0 0 {t_vcc} 0 {t_vcc+t_ramp} {vdd})
Vlogic vdd_logic 0 pwl(0 0 {t_logic} 0 {t_logic+t_ramp} {vdd_logic})
Rlogic vdd_logic 0 100k

* device under test, self-heating off because the model stalls at zero current
Xbias vcc 0 out1 out2 out3 out4 outref loop loop bias_banba selft=0

* tail mirror diodes of the three cells and out_gm, reference resistor of the LC line
Vmeas1 out1 tail1 0
Vmeas2 out2 tail2 0
Vmeas3 out3 tail3 0
Vmeas4 out4 tail4 0
Vmeasref outref ref 0
Xtail1 tail1 tail1 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xtail2 tail2 tail2 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xtail3 tail3 tail3 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xtail4 tail4 tail4 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xref ref 0 0 rppd w=1u l=14u

.control
set num_threads=1
save vcc vdd_logic vmeas1#branch vmeas2#branch vmeas3#branch vmeas4#branch vmeasref#branch

* currents already in the band when VCC passes 1.71 V count as zero
let t_stop = 60u
let worst = 0
let failed = 0
set orders = ( vcc_first logic_first )
set vcc_starts = ( 1u 11u )
set logic_starts = ( 11u 1u )
set probes = ( vmeas1 vmeas2 vmeas3 vmeas4 vmeasref )
set designs = ( 200u 200u 200u 200u 50u )

foreach run 1 2
  set order = $orders[$run]
  alterparam t_vcc=$vcc_starts[$run]
  alterparam t_logic=$logic_starts[$run]
  reset
  tran 20n 60u

  * a run that stopped early or never ramped gives no figure
  let t_last = time[length(time) - 1]
  if t_last < t_stop * 0.999
    echo "startup: $order run stopped at $&t_last s"
    let failed = 1
  end
  let vcc_start = v(vcc)[0]
  if abs(vcc_start) > 1m
    echo "startup: $order run does not start from a dead supply"
    let failed = 1
  end

  * VCC crosses 1.71 V on its ramp, at its end when VCC is 1.71 V
  let t_start = $vcc_starts[$run]
  let t_valid = t_start + ramp_time * 1.71 / vcc_final
  if vcc_final < 1.71
    let t_valid = t_start + ramp_time
  end

  let settle_order = -1
  foreach k 1 2 3 4 5
    set probe = $probes[$k]
    let current = i($probe)
    let final = current[length(current) - 1]
    let design = $designs[$k]

    * a core that stays off fails here
    if final < design / 2
      echo "startup: $order $probe ends at $&final A, under half of $&design A"
      let failed = 1
    end

    * the last 10 us must be flat, so the end value is a true final value
    let error = abs(current / final - 1)
    let late = error * (time gt (t_stop - 10u))
    let late_max = vecmax(late)
    if late_max > 0.005
      echo "startup: $order $probe still moves by $&late_max in the last 10 us"
      let failed = 1
    end

    let t_in = -1
    meas tran t_in when error=0.02 cross=last
    if t_in < 0
      echo "startup: $order $probe never enters the 2% band"
      let failed = 1
    end
    let settle = t_in - t_valid
    if settle > settle_order
      let settle_order = settle
    end
  end

  let settle_order_us = settle_order * 1e6
  echo "startup: $order in the 2% band $&settle_order_us us after VCC passes 1.71 V"
  if settle_order > worst
    let worst = settle_order
  end
end

* a failed check leaves the figure unprinted, so the row cannot pass
if failed > 0
  echo "startup: no figure"
else
  let settle_us = worst * 1e6
  echo "settle_us = $&settle_us"
end
.endc

.end
