* Varactor-loaded LC line, three pi sections a side
.subckt lc_line inp inn outp outn vtune iref vcc gnd

* series inductors
XL1p inp n1p ind_q15 l=126p                 ; Z0 47 ohm at most C, 75 ohm at least
XL2p n1p n2p ind_q15 l=126p
XL3p n2p n3p ind_q15 l=126p
XL1n inn n1n ind_q15 l=126p
XL2n n1n n2n ind_q15 l=126p
XL3n n2n n3n ind_q15 l=126p

* varactors: gate on the line, channel on four bias taps
* Gate on the line keeps the source and drain junctions off the signal,
* which gives a larger capacitance ratio and a higher Q than the channel
* on the line. Each node has two instances on every tap, each with its own
* gate resistance. The end nodes are full nodes, because tuned capacitance
* there adds range at the least cost in section delay.
XV0p1a vc1 inp vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1   ; 0.25 um keeps the 40 GHz roll-off small, ratio near 2.8
XV0p1b vc1 inp vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0p2a vc2 inp vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0p2b vc2 inp vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0p3a vc3 inp vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0p3b vc3 inp vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0p4a vc4 inp vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0p4b vc4 inp vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1p1a vc1 n1p vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1p1b vc1 n1p vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1p2a vc2 n1p vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1p2b vc2 n1p vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1p3a vc3 n1p vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1p3b vc3 n1p vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1p4a vc4 n1p vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1p4b vc4 n1p vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2p1a vc1 n2p vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2p1b vc1 n2p vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2p2a vc2 n2p vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2p2b vc2 n2p vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2p3a vc3 n2p vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2p3b vc3 n2p vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2p4a vc4 n2p vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2p4b vc4 n2p vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3p1a vc1 n3p vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3p1b vc1 n3p vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3p2a vc2 n3p vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3p2b vc2 n3p vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3p3a vc3 n3p vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3p3b vc3 n3p vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3p4a vc4 n3p vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3p4b vc4 n3p vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0n1a vc1 inn vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0n1b vc1 inn vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0n2a vc2 inn vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0n2b vc2 inn vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0n3a vc3 inn vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0n3b vc3 inn vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0n4a vc4 inn vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV0n4b vc4 inn vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1n1a vc1 n1n vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1n1b vc1 n1n vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1n2a vc2 n1n vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1n2b vc2 n1n vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1n3a vc3 n1n vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1n3b vc3 n1n vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1n4a vc4 n1n vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV1n4b vc4 n1n vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2n1a vc1 n2n vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2n1b vc1 n2n vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2n2a vc2 n2n vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2n2b vc2 n2n vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2n3a vc3 n2n vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2n3b vc3 n2n vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2n4a vc4 n2n vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV2n4b vc4 n2n vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3n1a vc1 n3n vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3n1b vc1 n3n vc1 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3n2a vc2 n3n vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3n2b vc2 n3n vc2 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3n3a vc3 n3n vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3n3b vc3 n3n vc3 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3n4a vc4 n3n vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1
XV3n4b vc4 n3n vc4 gnd sg13_lv_nmos w=0.88u l=0.25u ng=2 as=0.26p ad=0.26p ps=1.92u pd=1.92u rfmode=1

* fixed capacitance
* Small, since every fixed femtofarad lowers the ratio. The bottom plate is
* on ground.
XC0p inp gnd cap_cmim w=1.2u l=1.2u           ; 2.4 fF
XC1p n1p gnd cap_cmim w=1.2u l=1.2u
XC2p n2p gnd cap_cmim w=1.2u l=1.2u
XC3p n3p gnd cap_cmim w=1.2u l=1.2u
XC0n inn gnd cap_cmim w=1.2u l=1.2u
XC1n n1n gnd cap_cmim w=1.2u l=1.2u
XC2n n2n gnd cap_cmim w=1.2u l=1.2u
XC3n n3n gnd cap_cmim w=1.2u l=1.2u

* estimated wire loads
* A node strap over its eight varactors is about 20 um of Metal2 (2 fF).
* Each inductor lead is about 15 um of TopMetal2 out to the inductor, and its
* 1.5 fF sits at the node it leaves. The kit has no wire model, so these are
* plain capacitors.
CWn0p inp gnd 2f
CWn1p n1p gnd 2f
CWn2p n2p gnd 2f
CWn3p n3p gnd 2f
CWl1pa inp gnd 1.5f
CWl1pb n1p gnd 1.5f
CWl2pa n1p gnd 1.5f
CWl2pb n2p gnd 1.5f
CWl3pa n2p gnd 1.5f
CWl3pb n3p gnd 1.5f
CWn0n inn gnd 2f
CWn1n n1n gnd 2f
CWn2n n2n gnd 2f
CWn3n n3n gnd 2f
CWl1na inn gnd 1.5f
CWl1nb n1n gnd 1.5f
CWl2na n1n gnd 1.5f
CWl2nb n2n gnd 1.5f
CWl3na n2n gnd 1.5f
CWl3nb n3n gnd 1.5f

* input equalizer
* The line loses about 1 dB more at vtune 1.2 V than at 0. The line sits
* at vtune, so this triode shunt across the input is strongest at vtune 0
* and off from about 0.6 V. Its gate is two thresholds above a copy of the
* top tap, so it turns off about where the varactors turn on. At the output
* it would spoil the match.
XMeq inp vstk inn gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=3.6u pd=3.6u rfmode=1  ; about 1.3 dB at vtune 0
XRe vcc vstk gnd rppd w=0.5u l=100u          ; 50 kohm, about 12 uA
* The stack and its copy keep the quasi-static model: XCe (about 9 ohm at
* 30 GHz) shunts what XMeq's gate couples onto vstk.
XMe1 vstk vstk vd1 gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; vstk 1.15 to 1.21 V
XMe2 vd1 vd1 vse gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; second threshold of the stack, as XMe1
XCe vstk gnd cap_cmim w=20u l=20u           ; 0.6 pF
XMf5 vfix iref vse gnd sg13_lv_nmos w=128u l=1u ng=16 as=38p ad=38p ps=160u pd=160u  ; copy of the top tap, so the stack current stays off the taps
XRse vse gnd gnd rppd w=1u l=30u            ; 8 kohm

* vtune filter and line feed
XRt vtune vtf gnd rppd w=1u l=8u            ; 2 kohm with 2 pF, pole near 40 MHz
XCt vtf gnd cap_cmim w=36u l=36u
XRbp vtf inp gnd rppd w=0.5u l=10u          ; 5 kohm line feed
XRbn vtf inn gnd rppd w=0.5u l=10u

* output coupling
* The bottom plate faces RM and the emitter of cell 1, away from the line.
XCop n3p outp cap_cmim w=36u l=36u          ; 2 pF, 0.15 ps of high-pass delay slope
XCon n3n outn cap_cmim w=36u l=36u
CBop outp gnd 13.1f                         ; bottom plate, 1296 um2 and 144 um of edge
CBon outn gnd 13.1f

* threshold-tracking tap bias
* Each tap sits one NMOS threshold below its own flat voltage, so the
* varactors switch at the same vtune whatever the threshold does. Every tap
* has its own follower: taps divided down from one follower would carry
* only part of its temperature slope, and the mid-setting delay would rise
* with temperature.
XR01 iref g2 gnd rppd w=1u l=7.6u           ; 2 kohm steps, gates at 0.40, 0.30, 0.20 and 0.10 V, wide for a gentle C-V slope
XR02 g2 g3 gnd rppd w=1u l=7.6u
XR03 g3 g4 gnd rppd w=1u l=7.6u
XR04 g4 gnd gnd rppd w=1u l=7.6u
XRx1 vcc vfix gnd rppd w=0.5u l=19u         ; 10 kohm
XRx2 vfix gnd gnd rppd w=0.5u l=27u         ; 14 kohm, follower drains at 0.78 to 0.97 V
XCx vfix gnd cap_cmim w=20u l=20u           ; 0.6 pF
XMf1 vfix iref vc1 gnd sg13_lv_nmos w=128u l=1u ng=16 as=38p ad=38p ps=160u pd=160u  ; followers in weak inversion
XMf2 vfix g2 vc2 gnd sg13_lv_nmos w=128u l=1u ng=16 as=38p ad=38p ps=160u pd=160u
XMf3 vfix g3 vc3 gnd sg13_lv_nmos w=128u l=1u ng=16 as=38p ad=38p ps=160u pd=160u
XMf4 vfix g4 vc4 gnd sg13_lv_nmos w=128u l=1u ng=16 as=38p ad=38p ps=160u pd=160u
XRs1 vc1 gnd gnd rppd w=0.5u l=60u          ; 30 kohm
XRs2 vc2 gnd gnd rppd w=0.5u l=60u
XRs3 vc3 gnd gnd rppd w=0.5u l=60u
XRs4 vc4 gnd gnd rppd w=0.5u l=60u
XCt1 vc1 gnd cap_cmim w=36u l=36u           ; 2 pF, carries the varactor channel current
XCt2 vc2 gnd cap_cmim w=36u l=36u
XCt3 vc3 gnd cap_cmim w=36u l=36u
XCt4 vc4 gnd cap_cmim w=36u l=36u
.ends lc_line
