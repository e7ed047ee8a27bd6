* p1db: input compression at 30 GHz, code 2 and vtune 1.2 V, from transient power steps
.include ip/ttd_channel.sp

* supplies
Vcc vcc 0 {vdd}
Vlog vdd_logic 0 {vdd_logic}

* control inputs through 100 ohm, code 2
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 1
Ec0 c0s 0 sel0 0 {vdd_logic}
Ec1 c1s 0 sel1 0 {vdd_logic}
Ec2 c2s 0 sel2 0 {vdd_logic}
Rc0 c0s coarse0 100
Rc1 c1s coarse1 100
Rc2 c2s coarse2 100
Rup vdd_logic upd 100
Rrst vdd_logic rst_n 100
Vvt vts 0 1.2
Rvt vts vtune 100

* 30 GHz differential source, 50 ohm a side, amplitude set per step
Vsp sp 0 dc 0 sin(0 0.01 30e9)
Vsn sn 0 dc 0 sin(0 -0.01 30e9)
Rsp sp inp 50
Rsn sn inn 50
Rlp outp lmid 50
Rln outn lmid 50
Clmid lmid 0 100p

Xch vcc vdd_logic 0 inp inn outp outn vtune coarse0 coarse1 coarse2 upd rst_n ttd_channel

.control
set num_threads=1
option klu
* A relative pivot threshold of 0.005 keeps KLU off the small pivots that it
* read as a singular matrix, so the operating point takes far fewer
* iterations (sparam bench notes).
option pivrel=5e-3
set maxstep = 1p
save sp sn outp outn xch.thru1 xch.split1 xch.thru2 xch.split2 xch.en2 xch.en3 xch.e1p xch.ip1 xch.ip4 xch.iref
shell rm -f p1db_*.raw

* operating point
op
let eok = (v(xch.e1p) gt 0.15) and (v(xch.e1p) lt 0.5) and (v(xch.ip1) gt 0.4) and (v(xch.ip4) gt 0.4) and (v(xch.iref) gt 0.2)
if (v(xch.thru1) gt 0.8) and (v(xch.thru2) gt 0.8) and (v(xch.en3) gt 0.8) and (v(xch.split1) lt 0.2) and (v(xch.split2) lt 0.2) and eok
  echo "# operating point ok"
else
  echo "operating point failed"
  quit 3
end

* power steps, available power in dBm
* P = |Vsrc|^2/(8*100 ohm), and each side carries half of the differential peak.
* The 1 dB point lies between 0.7 and 3.8 dBm at the five corners, so the
* steps are 2 dB apart from the limit (-6 dBm) to 8 dBm, and -18 dBm gives
* the small-signal gain.
set powers = ( -18 -6 -2 0 2 4 6 8 )
foreach step 0 1 2 3 4 5 6 7
  let index = $step + 1
  set power = $powers[$&index]
  let amplitude = 0.5*sqrt(0.8*exp(ln(10)*$power/10))
  let negative = -amplitude
  alter @vsp[sin] = [ 0 $&amplitude 30e9 ]
  alter @vsn[sin] = [ 0 $&negative 30e9 ]
  tran 0.5p 0.6n 0 $maxstep
  let last = time[length(time)-1]
  if last lt 0.599n
    echo "transient stopped at $&last s at $power dBm"
    quit 3
  end
  let vsrc = v(sp) - v(sn)
  let vout = v(outp) - v(outn)
  write p1db_{$step}.raw vsrc vout
  echo "# step $step: $power dBm"
end
.endc
.end
