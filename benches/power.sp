* power: supply power at code 2 and vtune 1.2 V, ports terminated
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

* 100 ohm differential ports, load centre-tapped to an AC ground, no drive
Vsp sp 0 0
Vsn sn 0 0
Rsp sp inp 50
Rsn sn inn 50
Rlp outp lmid 50
Rln outn lmid 50
Clmid lmid 0 100p

Xch vcc vdd_logic 0 inp inn outp outn vtune coarse0 coarse1 coarse2 upd rst_n ttd_channel

.control
set num_threads=1
option klu

* operating point
op
let eok = (v(xch.e1p) gt 0.15) and (v(xch.e1p) lt 0.5) and (v(xch.ip1) gt 0.4) and (v(xch.ip4) gt 0.4) and (v(xch.iref) gt 0.2)
if (v(xch.thru1) gt 0.8) and (v(xch.thru2) gt 0.8) and (v(xch.en3) gt 0.8) and (v(xch.split1) lt 0.2) and (v(xch.split2) lt 0.2) and eok
  echo "# operating point ok"
else
  echo "operating point failed"
  quit 3
end

* supply power over the last half, averaged by meas/power.tcl
save vcc vdd_logic vcc#branch vlog#branch
tran 0.1n 100n
let last = time[length(time)-1]
if last lt 99.9n
  echo "transient stopped at $&last s"
  quit 3
end
shell rm -f power.raw
write power.raw v(vcc) v(vdd_logic) i(vcc) i(vlog)
.endc
.end
