* noise: channel noise figure at 30 GHz, states 0 and 4, vtune 0.6 V
.include ip/ttd_channel.sp

* supplies
Vcc vcc 0 {vdd}
Vlog vdd_logic 0 {vdd_logic}

* control inputs through 100 ohm
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Ec0 c0s 0 sel0 0 {vdd_logic}
Ec1 c1s 0 sel1 0 {vdd_logic}
Ec2 c2s 0 sel2 0 {vdd_logic}
Rc0 c0s coarse0 100
Rc1 c1s coarse1 100
Rc2 c2s coarse2 100
Rup vdd_logic upd 100
Rrst vdd_logic rst_n 100
Vvt vts 0 0.6
Rvt vts vtune 100

* 100 ohm differential source from one input, split by ideal baluns
Vin vin 0 dc 0 ac 1
Esp sp 0 vin 0 0.5
Esn sn 0 vin 0 -0.5
Rsp sp inp 50
Rsn sn inn 50
Rlp outp lmid 50
Rln outn lmid 50
Clmid lmid 0 100p

Xch vcc vdd_logic 0 inp inn outp outn vtune coarse0 coarse1 coarse2 upd rst_n ttd_channel

* simulation temperature, for the source's own noise
Btemp celsius 0 V=temper

.control
set num_threads=1
* KLU gives wrong noise, so this run uses the sparse solver.
option sparse
shell rm -f noise_c*.raw noise_temp_c*.raw

* each noise run makes a spectrum plot and a total plot, numbered in turn
set spectra = ( noise1 noise3 )
let run = 0
foreach code 0 4
  let run = run + 1
  let code = $code
  alter vsel0 dc = code - 2*floor(code/2)
  alter vsel1 dc = floor(code/2) - 2*floor(code/4)
  alter vsel2 dc = floor(code/4)
  op
  let eok = (v(xch.e1p) gt 0.15) and (v(xch.e1p) lt 0.5) and (v(xch.ip1) gt 0.4) and (v(xch.ip4) gt 0.4) and (v(xch.iref) gt 0.2)
  if eok
    echo "# code $code operating point ok"
    write noise_temp_c{$code}.raw v(celsius)
  else
    echo "operating point failed at code $code"
    quit 3
  end
  noise v(outp, outn) vin lin 3 29e9 31e9
  setplot $spectra[$&run]
  write noise_c{$code}.raw inoise_spectrum onoise_spectrum
  setplot const
end
.endc
.end
