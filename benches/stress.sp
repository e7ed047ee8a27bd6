* stress: npn13G2 Vce and sg13_lv terminal voltages in every state, over code changes and at the largest drives
.include ip/ttd_channel.sp

* supplies
Vcc vcc 0 {vdd}
Vlog vdd_logic 0 {vdd_logic}

* control inputs through 100 ohm from the logic's level
* Each bit holds its DC value in the operating points and follows a PWL
* sequence, written by the control section, in the transients.
Vbit0 bit0 0 dc 0 pwl(0 0 1 0)
Vbit1 bit1 0 dc 0 pwl(0 0 1 0)
Vbit2 bit2 0 dc 0 pwl(0 0 1 0)
Ec0 c0s 0 bit0 0 {vdd_logic}
Ec1 c1s 0 bit1 0 {vdd_logic}
Ec2 c2s 0 bit2 0 {vdd_logic}
Rc0 c0s coarse0 100
Rc1 c1s coarse1 100
Rc2 c2s coarse2 100
Rup vdd_logic upd 100
Rrst vdd_logic rst_n 100
Vvt vts 0 0
Rvt vts vtune 100

* 100 ohm differential ports, load centre-tapped to an AC ground, 30 GHz drive set by each run
Vsp sp 0 dc 0 sin(0 0 30e9)
Vsn sn 0 dc 0 sin(0 0 30e9)
Rsp sp inp 50
Rsn sn inn 50
Rlp outp lmid 50
Rln outn lmid 50
Clmid lmid 0 100p

Xch vcc vdd_logic 0 inp inn outp outn vtune coarse0 coarse1 coarse2 upd rst_n ttd_channel

* reference driver
* The logic's output buffer drives 15 fF, the filter capacitor and switch
* gate behind a cell enable. That is the lightest load of any logic output,
* so this is the largest overshoot that a clean output shows. A second
* buffer drives it, so that its input edge is a standard cell's.
Vedge edge 0 pwl(0 0 0.5n 0 0.6n 1 1.2n 1 1.3n 0)
Eedge edge_source 0 edge 0 {vdd_logic}
Redge edge_source driver_in 100
Xdriver reference_in driver_in vdd_logic 0 sg13g2_buf_1
Xreference reference_out reference_in vdd_logic 0 sg13g2_buf_1
Creference reference_out 0 15f

.control
set num_threads=1
option klu
* A relative pivot threshold of 0.005 keeps KLU off the small pivots that it
* read as a singular matrix, so the operating point takes far fewer
* iterations (sparam bench notes).
option pivrel=5e-3

* A gmin of 0.1 nS helps the idle HBTs of the extracted cells at -40 C
* through the settling run, where the step otherwise crawled at a few
* picoseconds. It is far below the conductance of any junction here.
option gmin=1e-10
shell rm -f stress_*.raw

* terminals of every npn13G2 and sg13_lv device, which take in the line's
* nodes and the checked nets, and the code inputs: the only vectors that
* meas/stress.tcl and the checks below read. Saving every node of the
* extracted cells made the transient files hundreds of megabytes.
save coarse0 coarse1 coarse2 outn outp reference_in reference_out rst_n upd vdd_logic xch.e1n
save xch.e1p xch.e2n xch.e2p xch.e3n xch.e3p xch.en2 xch.en3 xch.gm1 xch.gm2 xch.gm3 xch.gm4 xch.ip1
save xch.ip2 xch.ip3 xch.ip4 xch.iref xch.lin xch.lip xch.split1 xch.split2 xch.sumn xch.sump
save xch.thru1 xch.thru2 xch.xbias.core1 xch.xbias.diode8 xch.xbias.ptat xch.xcell1.ctn
save xch.xcell1.ctp xch.xcell1.ef xch.xcell1.enb xch.xcell1.er xch.xcell1.gmain xch.xcell1.go
save xch.xcell1.hp xch.xcell1.pdo xch.xcell1.pdt xch.xcell1.pf xch.xcell1.seln xch.xcell1.sf
save xch.xcell1.tm xch.xcell1.ts xch.xcell1.vbr xch.xcell2.ctn xch.xcell2.ctp xch.xcell2.ef
save xch.xcell2.enb xch.xcell2.er xch.xcell2.gmain xch.xcell2.go xch.xcell2.hp xch.xcell2.pdo
save xch.xcell2.pdt xch.xcell2.pf xch.xcell2.seln xch.xcell2.sf xch.xcell2.tm xch.xcell2.ts
save xch.xcell2.vbr xch.xcell3.ctn xch.xcell3.ctp xch.xcell3.ef xch.xcell3.enb xch.xcell3.er
save xch.xcell3.gmain xch.xcell3.go xch.xcell3.hp xch.xcell3.pdo xch.xcell3.pdt xch.xcell3.pf
save xch.xcell3.seln xch.xcell3.sf xch.xcell3.tm xch.xcell3.ts xch.xcell3.vbr xch.xctrl.code0
save xch.xctrl.code1 xch.xctrl.net19 xch.xctrl.net20 xch.xctrl.net21 xch.xctrl.net22 xch.xctrl.net23
save xch.xctrl.net24 xch.xctrl.net25 xch.xctrl.net26 xch.xctrl.x1.net2 xch.xctrl.x1.net4
save xch.xctrl.x10.net1 xch.xctrl.x11.net1 xch.xctrl.x12.db xch.xctrl.x12.gate_b
save xch.xctrl.x12.gate_bb xch.xctrl.x12.net116 xch.xctrl.x12.net60 xch.xctrl.x12.net61
save xch.xctrl.x12.net89 xch.xctrl.x12.net92 xch.xctrl.x12.qint xch.xctrl.x12.qint_b
save xch.xctrl.x13.db xch.xctrl.x13.gate_b xch.xctrl.x13.gate_bb xch.xctrl.x13.net116
save xch.xctrl.x13.net60 xch.xctrl.x13.net61 xch.xctrl.x13.net89 xch.xctrl.x13.net92
save xch.xctrl.x13.qint xch.xctrl.x13.qint_b xch.xctrl.x14.db xch.xctrl.x14.gate_b
save xch.xctrl.x14.gate_bb xch.xctrl.x14.net116 xch.xctrl.x14.net60 xch.xctrl.x14.net61
save xch.xctrl.x14.net89 xch.xctrl.x14.net92 xch.xctrl.x14.qint xch.xctrl.x14.qint_b
save xch.xctrl.x16.net1 xch.xctrl.x17.net1 xch.xctrl.x17.net2 xch.xctrl.x18.net1 xch.xctrl.x18.net2
save xch.xctrl.x19.net1 xch.xctrl.x2.net1 xch.xctrl.x20.net1 xch.xctrl.x3.net1 xch.xctrl.x4.net1
save xch.xctrl.x5.net1 xch.xctrl.x6.net1 xch.xctrl.x7.net1 xch.xctrl.x8.net1 xch.xctrl.x9.net1
save xch.xline.g2 xch.xline.g3 xch.xline.g4 xch.xline.n1n xch.xline.n1p xch.xline.n2n xch.xline.n2p
save xch.xline.n3n xch.xline.n3p xch.xline.vc1 xch.xline.vc2 xch.xline.vc3 xch.xline.vc4
save xch.xline.vd1 xch.xline.vfix xch.xline.vse xch.xline.vstk xch.xout.bias xch.xout.e0n
save xch.xout.e0p xch.xout.e1n xch.xout.e1p xch.xout.e2n xch.xout.e2p xch.xout.e3n xch.xout.e3p
save xch.xout.e4n xch.xout.e4p xch.xout.gm1f xch.xout.gm2f xch.xout.gm3f xch.xout.gm4f xch.xout.t1n
save xch.xout.t1p xch.xout.t2n xch.xout.t2p xch.xout.t3n xch.xout.t3p xch.xout.t4n xch.xout.t4p
save xreference.net1

* operating point in every state at both ends of vtune
foreach state 0 1 2 3 4
  let code = $state
  alter vbit0 dc = code - 2*floor(code/2)
  alter vbit1 dc = floor(code/2) - 2*floor(code/4)
  alter vbit2 dc = floor(code/4)
  foreach tune 0 1
    alter vvt dc = 1.2*$tune
    op
    let state = $state
    let high = 0.8*v(vdd_logic)
    let low = 0.2
    let ok1 = ((state ge 2) and (v(xch.thru1) gt high)) or ((state lt 2) and (v(xch.thru1) lt low))
    let ok2 = ((state eq 1) and (v(xch.split1) gt high)) or ((state ne 1) and (v(xch.split1) lt low))
    let ok3 = ((state eq 4) and (v(xch.thru2) gt high)) or ((state ne 4) and (v(xch.thru2) lt low))
    let ok4 = ((state eq 3) and (v(xch.split2) gt high)) or ((state ne 3) and (v(xch.split2) lt low))
    let ok5 = ((state ge 1) and (v(xch.en2) gt high)) or ((state lt 1) and (v(xch.en2) lt low))
    let ok6 = ((state ge 3) and (v(xch.en3) gt high)) or ((state lt 3) and (v(xch.en3) lt low))
    let ok7 = ((state ge 1) and (v(xch.gm1) gt high)) or ((state lt 1) and (v(xch.gm1) lt low))
    let ok8 = ((state ge 2) and (v(xch.gm2) gt high)) or ((state lt 2) and (v(xch.gm2) lt low))
    let ok9 = ((state ge 3) and (v(xch.gm3) gt high)) or ((state lt 3) and (v(xch.gm3) lt low))
    let ok10 = ((state eq 4) and (v(xch.gm4) gt high)) or ((state ne 4) and (v(xch.gm4) lt low))
    let logic_ok = ok1 and ok2 and ok3 and ok4 and ok5 and ok6 and ok7 and ok8 and ok9 and ok10
    let eok = (v(xch.e1p) gt 0.15) and (v(xch.e1p) lt 0.5) and (v(xch.ip1) gt 0.4) and (v(xch.ip4) gt 0.4) and (v(xch.iref) gt 0.2)
    if logic_ok and eok
      echo "# state $state vtune index $tune operating point ok"
    else
      echo "operating point failed in state $state at vtune index $tune"
      quit 3
    end
    write stress_op_s{$state}_v{$tune}.raw
  end
end

* code sequence without drive
* From state 4 back to state 4: the steps down and up through both split
* states, then jumps into and out of them. Each state is held 200 ns,
* because after a change into state 0 the line's bias takes up to 88 ns
* (extracted cells, ss_hot) to come within 5 mV.
set states = ( 3 2 1 0 1 2 3 4 1 3 0 4 )
set bits0 = ( 0 0 )
set bits1 = ( 0 0 )
set bits2 = ( 0 1 )
let previous = 4
let start = 200n
foreach state $states
  let next = $state
  let old0 = previous - 2*floor(previous/2)
  let old1 = floor(previous/2) - 2*floor(previous/4)
  let old2 = floor(previous/4)
  let new0 = next - 2*floor(next/2)
  let new1 = floor(next/2) - 2*floor(next/4)
  let new2 = floor(next/4)
  let end_of_edge = start + 100p
  set bits0 = ( $bits0 $&start $&old0 $&end_of_edge $&new0 )
  set bits1 = ( $bits1 $&start $&old1 $&end_of_edge $&new1 )
  set bits2 = ( $bits2 $&start $&old2 $&end_of_edge $&new2 )
  let start = start + 200n
  let previous = next
end
set stop = $&start

* code changes without drive, vtune 1.2 V
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
alter vvt dc = 1.2
alter @vbit0[pwl] = [ $bits0 ]
alter @vbit1[pwl] = [ $bits1 ]
alter @vbit2[pwl] = [ $bits2 ]
tran 0.1n $stop 0 2n
let last = time[length(time)-1]
if last lt $stop*0.9999
  echo "settling transient stopped at $&last s"
  quit 3
end
let final = length(time) - 1
let high = 0.8*v(vdd_logic)[final]
if (v(xch.thru1)[final] lt high) or (v(xch.thru2)[final] lt high) or (v(xch.gm4)[final] lt high) or (v(xch.split2)[final] gt 0.2)
  echo "settling transient does not end in state 4"
  quit 3
end
write stress_settle.raw

* code changes at -6 dBm and vtune 1.2 V
* States 4, 3, 1, 0 and 4 from 0, 1, 2, 3 and 7 ns: into and out of both
* split states, into state 0 and the largest jump. A cell that leaves thru
* or split lifts its base replica, its emitters and, for cell 1, the line,
* which peaks 3 ns later, so state 0 is held 4 ns. The other changes are
* made above without drive.
* -6 dBm available from 100 ohm is a 0.448 V differential peak
* (P = |Vsrc|^2/(8*100 ohm)), half of it on each side. From here on a
* reltol of 1e-3 halves the time points of the 30 GHz steps and moves the
* peaks by about 2 mV. The settling run above keeps 1e-4, because at 1e-3
* the idle HBTs of the extracted cells at -40 C stopped it at a time step
* of 1e-21 s.
alter @vbit0[pwl] = [ 0 0 1n 0 1.1n 1 3n 1 3.1n 0 ]
alter @vbit1[pwl] = [ 0 0 1n 0 1.1n 1 2n 1 2.1n 0 ]
alter @vbit2[pwl] = [ 0 1 1n 1 1.1n 0 7n 0 7.1n 1 ]
alter @vsp[sin] = [ 0 0.2241 30e9 ]
alter @vsn[sin] = [ 0 -0.2241 30e9 ]
option reltol=1e-3
tran 2p 8n 0 2p
let last = time[length(time)-1]
if last lt 7.999n
  echo "code-change transient stopped at $&last s"
  quit 3
end
let final = length(time) - 1
let high = 0.8*v(vdd_logic)[final]
if (v(xch.thru1)[final] lt high) or (v(xch.thru2)[final] lt high) or (v(xch.gm4)[final] lt high) or (v(xch.split2)[final] gt 0.2)
  echo "code-change transient does not end in state 4"
  quit 3
end
write stress_codes.raw

* 10 dBm overdrive, state 4 and vtune 1.2 V
* 10 dBm available from 100 ohm, a 2.83 V differential peak.
alter @vbit0[pwl] = [ 0 0 1 0 ]
alter @vbit1[pwl] = [ 0 0 1 0 ]
alter @vbit2[pwl] = [ 0 1 1 1 ]
alter @vsp[sin] = [ 0 1.4142 30e9 ]
alter @vsn[sin] = [ 0 -1.4142 30e9 ]
tran 0.5p 0.6n 0 1p
let last = time[length(time)-1]
if last lt 0.599n
  echo "drive transient stopped at $&last s"
  quit 3
end
let high = 0.8*v(vdd_logic)[0]
if (v(xch.thru1)[0] lt high) or (v(xch.thru2)[0] lt high) or (v(xch.gm4)[0] lt high) or (v(xch.split2)[0] gt 0.2)
  echo "drive transient is not in state 4"
  quit 3
end
write stress_drive.raw
.endc
.end
