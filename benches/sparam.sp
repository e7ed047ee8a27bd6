* sparam: channel S-parameters in the five coarse states and at nine vtune values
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
Vvt vts 0 0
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

* A gmin of 0.1 nS lets the operating points of some mismatch seeds at
* ss_hot converge. It is far below the conductance of any junction here.
option gmin=1e-10

* A relative pivot threshold of 0.005 keeps KLU off the small pivots that it
* read as a singular matrix at the first Newton step. The operating points
* are the same to the seventh digit, and each takes about 400 iterations
* instead of 1500, and converges in cases where it did not before (sparam
* bench notes).
option pivrel=5e-3

* Only these vectors are kept, and each AC plot is dropped once written,
* because every node of the extracted cells in 45 plots fills gigabytes.
save outp outn inp inn vdd_logic xch.e1p xch.ip1 xch.ip4 xch.iref
save xch.thru1 xch.split1 xch.thru2 xch.split2 xch.en2 xch.en3
* Codes 5 to 7 select state 4 (logic bench), so they are not swept.
foreach c 0 1 2 3 4
  let code = $c
  alter vsel0 dc = code - 2*floor(code/2)
  alter vsel1 dc = floor(code/2) - 2*floor(code/4)
  alter vsel2 dc = floor(code/4)

  * one operating-point check a state, at vtune 0.6 V
  alter vvt dc = 0.6
  op
  let state = $c
  let high = 0.8*v(vdd_logic)
  let low = 0.2
  let ok1 = ((state ge 2) and (v(xch.thru1) gt high)) or ((state lt 2) and (v(xch.thru1) lt low))
  let ok2 = ((state eq 1) and (v(xch.split1) gt high)) or ((state ne 1) and (v(xch.split1) lt low))
  let ok3 = ((state eq 4) and (v(xch.thru2) gt high)) or ((state ne 4) and (v(xch.thru2) lt low))
  let ok4 = ((state eq 3) and (v(xch.split2) gt high)) or ((state ne 3) and (v(xch.split2) lt low))
  let ok5 = ((state ge 1) and (v(xch.en2) gt high)) or ((state lt 1) and (v(xch.en2) lt low))
  let ok6 = ((state ge 3) and (v(xch.en3) gt high)) or ((state lt 3) and (v(xch.en3) lt low))
  let eok = (v(xch.e1p) gt 0.15) and (v(xch.e1p) lt 0.5) and (v(xch.ip1) gt 0.4) and (v(xch.ip4) gt 0.4) and (v(xch.iref) gt 0.2)
  if ok1 and ok2 and ok3 and ok4 and ok5 and ok6 and eok
    echo "# state $c operating point ok"
  else
    echo "operating point failed in state $c"
    quit 3
  end

  * Each AC run takes its own operating point, and a file is written only
  * when its sweep is whole.
  foreach k 0 1 2 3 4 5 6 7 8
    alter vvt dc = 0.15*$k
    shell rm -f sparam_c{$c}_v{$k}.raw
    ac lin 81 20e9 40e9
    if length(frequency) eq 81
      let s21 = 2*(v(outp) - v(outn))
      let s11 = 2*(v(inp) - v(inn)) - 1
      write sparam_c{$c}_v{$k}.raw s21 s11
      destroy all
    else
      echo "AC sweep failed in state $c at vtune index $k"
      quit 3
    end
  end
end
.endc
.end
