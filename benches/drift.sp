* drift: group delay of code 1 at vtune 0.6 V over supply and temperature
.include ip/ttd_channel.sp

* supplies
Vcc vcc 0 {vdd}
Vlog vdd_logic 0 {vdd_logic}

* control inputs through 100 ohm, code 1
Vsel0 sel0 0 0
Vsel1 sel1 0 1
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

* 100 ohm differential ports, load centre-tapped to an AC ground
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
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
save outp outn xch.thru1 xch.split1 xch.thru2 xch.split2 xch.en2 xch.en3 xch.e1p xch.ip1 xch.ip4 xch.iref

* nine points, VCC outer and temperature inner
* Each file is removed before its point, so a point that fails leaves none
* and the post script prints no figure.
set supplies = ( 1.71 1.71 1.71 1.8 1.8 1.8 1.89 1.89 1.89 )
set temperatures = ( -40 27 105 -40 27 105 -40 27 105 )
foreach point 0 1 2 3 4 5 6 7 8
  shell rm -f drift_p{$point}.raw
  let index = $point + 1
  set supply = $supplies[$&index]
  set temperature = $temperatures[$&index]
  alter vcc dc = $supply
  option temp=$temperature
  op
  let eok = (v(xch.e1p) gt 0.15) and (v(xch.e1p) lt 0.5) and (v(xch.ip1) gt 0.4) and (v(xch.ip4) gt 0.4) and (v(xch.iref) gt 0.2)
  if (v(xch.thru1) gt 0.8) and (v(xch.en2) gt 0.8) and (v(xch.split1) lt 0.2) and (v(xch.thru2) lt 0.2) and (v(xch.split2) lt 0.2) and (v(xch.en3) lt 0.2) and eok
    echo "# point $point at $supply V, $temperature C: operating point ok"
  else
    echo "operating point failed at $supply V, $temperature C"
    quit 3
  end
  ac lin 9 29e9 31e9
  let s21 = 2*(v(outp) - v(outn))
  write drift_p{$point}.raw s21
end
.endc
.end
