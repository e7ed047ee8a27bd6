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
* A relative pivot threshold of 0.005 keeps KLU off the small pivots that it
* read as a singular matrix, so the operating point takes far fewer
* iterations (sparam bench notes).
option pivrel=5e-3
shell rm -f stress_*.raw

* terminals of every npn13G2 and sg13_lv device, the only vectors that
* meas/stress.tcl reads; saving every node of the extracted cells made the
* transient files hundreds of megabytes
save coarse0 coarse1 outn outp rst_n upd vdd_logic xch.e1n
save xch.e1p xch.e2n xch.e2p xch.e3n xch.e3p xch.h1 xch.h1_n xch.h2
save xch.h2_n xch.ip1 xch.ip2 xch.ip3 xch.ip4 xch.iref xch.lin xch.lip
save xch.sumn xch.sump xch.ven xch.xbias.core1 xch.xbias.diode8 xch.xbias.ptat xch.xcell1.ctn xch.xcell1.ctp
save xch.xcell1.enb xch.xcell1.er xch.xcell1.gmain xch.xcell1.pdo xch.xcell1.pdt xch.xcell1.seln xch.xcell1.vbr xch.xcell2.ctn
save xch.xcell2.ctp xch.xcell2.enb xch.xcell2.er xch.xcell2.gmain xch.xcell2.pdo xch.xcell2.pdt xch.xcell2.seln xch.xcell2.vbr
save xch.xcell3.ctn xch.xcell3.ctp xch.xcell3.enb xch.xcell3.er xch.xcell3.gmain xch.xcell3.pdo xch.xcell3.pdt xch.xcell3.seln
save xch.xcell3.vbr xch.xctrl.code0 xch.xctrl.x1.db xch.xctrl.x1.gate_b xch.xctrl.x1.gate_bb xch.xctrl.x1.net116 xch.xctrl.x1.net60 xch.xctrl.x1.net61
save xch.xctrl.x1.net89 xch.xctrl.x1.net92 xch.xctrl.x1.qint xch.xctrl.x1.qint_b xch.xctrl.x2.db xch.xctrl.x2.gate_b xch.xctrl.x2.gate_bb xch.xctrl.x2.net116
save xch.xctrl.x2.net60 xch.xctrl.x2.net61 xch.xctrl.x2.net89 xch.xctrl.x2.net92 xch.xctrl.x2.qint xch.xctrl.x2.qint_b xch.xctrl.x4.net1 xch.xctrl.x5.net2
save xch.xctrl.x5.net3 xch.xline.g2 xch.xline.g3 xch.xline.g4 xch.xline.n1n xch.xline.n1p xch.xline.n2n xch.xline.n2p
save xch.xline.n3n xch.xline.n3p xch.xline.vc1 xch.xline.vc2 xch.xline.vc3 xch.xline.vc4 xch.xline.vd1 xch.xline.vfix
save xch.xline.vse xch.xline.vstk xch.xout.bias xch.xout.e1n xch.xout.e1p xch.xout.e2n xch.xout.e2p xch.xout.e3n
save xch.xout.e3p xch.xout.g1f xch.xout.g2f xch.xout.t2n xch.xout.t2p xch.xout.t3n xch.xout.t3p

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
* 10 dBm available from 100 ohm, a 2.83 V differential peak
* (P = |Vsrc|^2/(8*100 ohm)), half of it on each side.
alter vsel1 dc = 1
alter vvt dc = 1.2
alter @vsp[sin] = [ 0 1.4142 30e9 ]
alter @vsn[sin] = [ 0 -1.4142 30e9 ]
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
