* gmrc: one Gm-RC hop and one split cell against a direct path, with next-stage loads

* bias block
* signoff drops this include where bias_banba is a listed cell and inlines
* the file where it is not, so the deck runs under both configurations.
.include ip/bias_banba.sp

* supplies and control
Vcc vcc 0 {vdd}
Von on 0 {vdd_logic}
Voff off 0 0

* PTAT bias: the hop, reference and bypassed cells from one block
Xbias1 vcc 0 ib1 ib2 ib3 ib4 ir1 lp1 lp1 bias_banba
Xbias2 vcc 0 ib5 ix2 ix3 ix4 ir2 lp2 lp2 bias_banba
XRr1 ir1 0 0 rppd w=1u l=14u
XRr2 ir2 0 0 rppd w=1u l=14u
XMx2 ix2 ix2 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.2p ad=1.2p ps=9u pd=9u
XMx3 ix3 ix3 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.2p ad=1.2p ps=9u pd=9u
XMx4 ix4 ix4 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.2p ad=1.2p ps=9u pd=9u
Xbias3 vcc 0 ib6 ib7 ib8 ix5 ir3 lp3 lp3 bias_banba
XRr3 ir3 0 0 rppd w=1u l=14u
XMx5 ix5 ix5 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.2p ad=1.2p ps=9u pd=9u

* sources: 100 ohm differential, line termination as in the channel
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp ap 50
Rsn sn an 50
XCap ap ep cap_cmim w=60u l=60u
XCan an en cap_cmim w=60u l=60u
XRmp ep xp 0 rppd w=4.26u l=0.5u
XRmn en xn 0 rppd w=4.26u l=0.5u
Vrp rp 0 dc 0 ac 0.5
Vrn rn 0 dc 0 ac -0.5
Rrp rp arp 50
Rrn rn arn 50
XCarp arp erp cap_cmim w=60u l=60u
XCarn arn ern cap_cmim w=60u l=60u
XRmrp erp xrp 0 rppd w=4.26u l=0.5u
XRmrn ern xrn 0 rppd w=4.26u l=0.5u
Vhp hp 0 dc 0 ac 0.5
Vhn hn 0 dc 0 ac -0.5
Rhp hp ahp 50
Rhn hn ahn 50
XCahp ahp ehp cap_cmim w=60u l=60u
XCahn ahn ehn cap_cmim w=60u l=60u
XRmhp ehp xhp 0 rppd w=4.26u l=0.5u
XRmhn ehn xhn 0 rppd w=4.26u l=0.5u

* hop path: cell A thru, cell B out, cell C bypassed as its load
XA vcc 0 xp xn tp tn oap oan on on off ib1 gmrc_cell
XB vcc 0 tp tn t2p t2n sump sumn on off off ib2 gmrc_cell
XC vcc 0 t2p t2n t3p t3n s3p s3n off off off ib3 gmrc_cell

* reference path: cell R out, bypassed cell as its load
XR vcc 0 xrp xrn rtp rtn srp srn on off off ib4 gmrc_cell
XR2 vcc 0 rtp rtn r2p r2n sr2p sr2n off off off ib5 gmrc_cell

* half step: cell S split, its next cell out on the same summing node
XS vcc 0 xhp xhn htp htn shp shn on off on ib6 gmrc_cell
XS2 vcc 0 htp htn h2p h2n shp shn on off off ib7 gmrc_cell
XS3 vcc 0 h2p h2n h3p h3n sh3p sh3n off off off ib8 gmrc_cell

* dummy loads behind the last cells
XRd1 t3p 0 0 rppd w=5u l=0.5u
XRd2 t3n 0 0 rppd w=5u l=0.5u
XRd3 r2p 0 0 rppd w=5u l=0.5u
XRd4 r2n 0 0 rppd w=5u l=0.5u
XRd5 h3p 0 0 rppd w=5u l=0.5u
XRd6 h3n 0 0 rppd w=5u l=0.5u

* summing loads
XRl1 vcc sump 0 rppd w=10u l=2.2u
XRl2 vcc sumn 0 rppd w=10u l=2.2u
XRl3 vcc srp 0 rppd w=10u l=2.2u
XRl4 vcc srn 0 rppd w=10u l=2.2u
XRl5 vcc oap 0 rppd w=10u l=2.2u
XRl6 vcc oan 0 rppd w=10u l=2.2u
XRl7 vcc s3p 0 rppd w=10u l=2.2u
XRl8 vcc s3n 0 rppd w=10u l=2.2u
XRl9 vcc sr2p 0 rppd w=10u l=2.2u
XRl10 vcc sr2n 0 rppd w=10u l=2.2u
XRl11 vcc shp 0 rppd w=10u l=2.2u
XRl12 vcc shn 0 rppd w=10u l=2.2u
XRl13 vcc sh3p 0 rppd w=10u l=2.2u
XRl14 vcc sh3n 0 rppd w=10u l=2.2u

.control
set num_threads=1
option klu
* A relative pivot threshold of 0.005 keeps KLU off the small pivots that it
* read as a singular matrix, as in the channel benches.
option pivrel=5e-3
op
let ok = (v(xp) gt 0.15) and (v(xp) lt 0.5) and (v(tp) gt 0.15) and (v(xrp) gt 0.15) and (v(xhp) gt 0.15) and (v(xhp) lt 0.5) and (v(ib1) gt 0.4) and (v(ib5) gt 0.4) and (v(ib6) gt 0.4)
if ok
  echo "emitter_a_v = $&v(xp)"
  echo "emitter_b_v = $&v(tp)"
  echo "emitter_split_v = $&v(xhp)"
else
  echo "operating point out of range"
  quit 3
end
ac lin 81 20e9 40e9
let h_hop = v(sump) - v(sumn)
let h_ref = v(srp) - v(srn)
let h_half = v(shp) - v(shn)
write gmrc.raw h_hop h_ref h_half
.endc
.end
