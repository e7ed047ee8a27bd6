* stress: npn13G2 Vce and sg13_lv terminal voltages over every setting, code changes and the largest drive
.include ip/ttd_channel.sp

* supplies
Vcc vcc 0 {vdd}
Vlog vdd_logic 0 {vdd_logic}
Vground ground 0 0

* control inputs through 100 ohm, a static code plus a timed sequence
* Codes 0, 1, 2, 0, 2, 1, 0 every 4 ns with 100 ps edges, so every change
* between the three paths is made once each way.
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vseq0 seq0 0 pwl(0 0 2n 0 2.1n 1 6n 1 6.1n 0 18n 0 18.1n 1 22n 1 22.1n 0)
Vseq1 seq1 0 pwl(0 0 6n 0 6.1n 1 10n 1 10.1n 0 14n 0 14.1n 1 18n 1 18.1n 0)
Ec0 c0m 0 sel0 0 {vdd_logic}
Eq0 c0s c0m seq0 0 {vdd_logic}
Ec1 c1m 0 sel1 0 {vdd_logic}
Eq1 c1s c1m seq1 0 {vdd_logic}
Rc0 c0s coarse0 100
Rc1 c1s coarse1 100
Rup vdd_logic upd 100
Rrst vdd_logic rst_n 100
Vvt vts 0 0
Rvt vts vtune 100

* 100 ohm differential ports, load centre-tapped to an AC ground, 30 GHz drive for the last run only
Vsp sp 0 dc 0 sin(0 0 30e9)
Vsn sn 0 dc 0 sin(0 0 30e9)
Rsp sp inp 50
Rsn sn inn 50
Rlp outp lmid 50
Rln outn lmid 50
Clmid lmid 0 100p

Xch vcc vdd_logic 0 inp inn outp outn vtune coarse0 coarse1 upd rst_n ttd_channel

.control
set num_threads=1
option klu
shell rm -f stress_*.raw

* operating point at every code and both ends of vtune
foreach code 0 1 2 3
  foreach tune 0 1
    let code = $code
    alter vsel0 dc = code - 2*floor(code/2)
    alter vsel1 dc = floor(code/2)
    alter vvt dc = 1.2*$tune
    op
    let code = $code
    let hops = floor(code/2)*2 + (code - 2*floor(code/2))*(1 - floor(code/2))
    let h1ok = ((hops gt 0) and (v(xch.h1) gt 0.8)) or ((hops eq 0) and (v(xch.h1) lt 0.2))
    let h2ok = ((hops gt 1) and (v(xch.h2) gt 0.8)) or ((hops lt 2) and (v(xch.h2) lt 0.2))
    let eok = (v(xch.e1p) gt 0.15) and (v(xch.e1p) lt 0.5) and (v(xch.ip1) gt 0.4) and (v(xch.ip4) gt 0.4) and (v(xch.iref) gt 0.2)
    if h1ok and h2ok and eok
      echo "# code $code vtune index $tune operating point ok"
    else
      echo "operating point failed at code $code vtune index $tune"
      quit 3
    end
    write stress_op_c{$code}_v{$tune}.raw
  end
end

* code changes at vtune 0
alter vsel0 dc = 0
alter vsel1 dc = 0
alter vvt dc = 0
tran 2p 26n 0 5p
let last = time[length(time)-1]
if last lt 25.99n
  echo "code-change transient stopped at $&last s"
  quit 3
end
write stress_codes.raw

* largest drive of the p1db bench, code 2 and vtune 1.2 V
* 10 dBm available from 100 ohm, a 1.41 V differential peak.
alter vsel1 dc = 1
alter vvt dc = 1.2
alter @vsp[sin] = [ 0 0.7071 30e9 ]
alter @vsn[sin] = [ 0 -0.7071 30e9 ]
tran 0.5p 0.8n 0 1p
let last = time[length(time)-1]
if last lt 0.799n
  echo "drive transient stopped at $&last s"
  quit 3
end
if (v(xch.h1)[0] lt 0.8) or (v(xch.h2)[0] lt 0.8)
  echo "drive transient is not at code 2"
  quit 3
end
write stress_drive.raw
.endc
.end
