* lcline: LC line over vtune, with the channel's input coupling, terminated by RM and cell 1

* supplies and tuning
Vcc vcc 0 {vdd}
Von on 0 {vdd_logic}
Voff off 0 0
Vtune vtune 0 0

* bias
Xbias vcc 0 ip1 ip2 ip3 ip4 iref loop loop bias_banba
XMd2 ip2 ip2 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.2p ad=1.2p ps=9u pd=9u     ; cell 2 tail diode
XMd3 ip3 ip3 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.2p ad=1.2p ps=9u pd=9u     ; cell 3 tail diode
XMd4 ip4 ip4 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.2p ad=1.2p ps=9u pd=9u     ; out_gm reference diode

* 100 ohm differential port
Vap ap 0 dc 0 ac 0.5
Van an 0 dc 0 ac -0.5
Rap ap pap 50
Ran an pan 50

* input coupling and pin bias, as in ttd_channel
XCbp lap pap cap_cmim w=36u l=36u
XCbn lan pan cap_cmim w=36u l=36u
CBbp pap 0 13.1f
CBbn pan 0 13.1f
XRpp pap 0 0 rppd w=0.5u l=20u
XRpn pan 0 0 rppd w=0.5u l=20u

* line
Xline lap lan oap oan vtune iref vcc 0 lc_line

* next stage: RM and cell 1
XRmp oap eap 0 rppd w=4.26u l=0.5u
XRmn oan ean 0 rppd w=4.26u l=0.5u
Xcell vcc 0 eap ean tap tan sap san on off off ip1 gmrc_cell
XRd1 tap 0 0 rppd w=5u l=0.5u
XRd2 tan 0 0 rppd w=5u l=0.5u
XRl1 vcc sap 0 rppd w=10u l=2.2u
XRl2 vcc san 0 rppd w=10u l=2.2u

.control
set num_threads=1
option klu
let pi2f = 2*pi*30e9
foreach k 0 1 2 3 4 5 6
  alter vtune dc = 0.2*$k
  op
  let ok = (v(eap) gt 0.15) and (v(eap) lt 0.5) and (v(ip1) gt 0.4) and (v(iref) gt 0.2)
  let ok = ok and (v(xline.vc1) gt 0.05) and (v(xline.vc1) lt 0.7)
  if ok
    echo "# vtune index $k operating point ok"
  else
    echo "operating point out of range at vtune index $k"
    quit 3
  end
  if $k eq 0
    echo "line_tap_v = $&v(xline.vc1)"
  end
  ac lin 81 20e9 40e9
  let h = v(oap) - v(oan)
  let g = 2*(v(sap) - v(san))
  let s11 = 2*(v(pap) - v(pan)) - 1
  write lcline_v{$k}.raw h g s11

  * shunt admittance of the middle node n2p at 30 GHz, from its inductor currents
  if ($k eq 0) or ($k eq 6)
    let y = (l.xline.xl2p.l1#branch - l.xline.xl3p.l1#branch) / v(xline.n2p)
    let cnode = imag(y[40]) / pi2f * 1e15
    let qnode = imag(y[40]) / real(y[40])
    if $k eq 0
      echo "node_c_lo_ff = $&cnode"
      echo "node_q_lo = $&qnode"
    else
      echo "node_c_hi_ff = $&cnode"
      echo "node_q_hi = $&qnode"
    end
  end
end
.endc
.end
