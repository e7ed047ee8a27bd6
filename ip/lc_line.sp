* Varactor-loaded LC line, three pi sections a side
.subckt lc_line inp inn outp outn vtune iref vcc gnd

* series inductors
XL1p inp n1p ind_q15 l=141p                 ; 50 ohm at the geometric mean of C
XL2p n1p n2p ind_q15 l=141p
XL3p n2p n3p ind_q15 l=141p
XL1n inn n1n ind_q15 l=141p
XL2n n1n n2n ind_q15 l=141p
XL3n n2n n3n ind_q15 l=141p

* varactors: channel on the line, gates on four vtune taps
* Each node's varactor is split over four gate taps of vtune, so the
* steep C-V step of one device is spread over 0.5 to 0.9 V of vtune.
XV0p1 inp vg1 inp gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u      ; half node
XV0p2 inp vg2 inp gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV0p3 inp vg3 inp gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV0p4 inp vg4 inp gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV1p1 n1p vg1 n1p gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u      ; a quarter of 65 fF at Cmax
XV1p2 n1p vg2 n1p gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV1p3 n1p vg3 n1p gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV1p4 n1p vg4 n1p gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV2p1 n2p vg1 n2p gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV2p2 n2p vg2 n2p gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV2p3 n2p vg3 n2p gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV2p4 n2p vg4 n2p gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV3p1 n3p vg1 n3p gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV3p2 n3p vg2 n3p gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV3p3 n3p vg3 n3p gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV3p4 n3p vg4 n3p gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV0n1 inn vg1 inn gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV0n2 inn vg2 inn gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV0n3 inn vg3 inn gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV0n4 inn vg4 inn gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV1n1 n1n vg1 n1n gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV1n2 n1n vg2 n1n gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV1n3 n1n vg3 n1n gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV1n4 n1n vg4 n1n gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV2n1 n2n vg1 n2n gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV2n2 n2n vg2 n2n gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV2n3 n2n vg3 n2n gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV2n4 n2n vg4 n2n gnd sg13_lv_nmos w=2.75u l=0.5u ng=3 as=0.83p ad=0.83p ps=6.7u pd=6.7u
XV3n1 n3n vg1 n3n gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV3n2 n3n vg2 n3n gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV3n3 n3n vg3 n3n gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u
XV3n4 n3n vg4 n3n gnd sg13_lv_nmos w=1.38u l=0.5u ng=1 as=0.41p ad=0.41p ps=3.4u pd=3.4u

* fixed shunt capacitance
* Inverted gates cut the capacitance ratio of a node to 2.5, so Z0 stays
* within 40 to 63 ohm over vtune. Being oxide like the varactors, they keep
* the ratio, and with it the fine range, across the process corners.
XF0p inp vfix inp gnd sg13_lv_nmos w=0.62u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.9u pd=1.9u   ; 4 fF, half node
XF1p n1p vfix n1p gnd sg13_lv_nmos w=1.25u l=0.5u ng=1 as=0.38p ad=0.38p ps=3.1u pd=3.1u   ; 8 fF
XF2p n2p vfix n2p gnd sg13_lv_nmos w=1.25u l=0.5u ng=1 as=0.38p ad=0.38p ps=3.1u pd=3.1u
XF3p n3p vfix n3p gnd sg13_lv_nmos w=0.62u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.9u pd=1.9u
XF0n inn vfix inn gnd sg13_lv_nmos w=0.62u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.9u pd=1.9u
XF1n n1n vfix n1n gnd sg13_lv_nmos w=1.25u l=0.5u ng=1 as=0.38p ad=0.38p ps=3.1u pd=3.1u
XF2n n2n vfix n2n gnd sg13_lv_nmos w=1.25u l=0.5u ng=1 as=0.38p ad=0.38p ps=3.1u pd=3.1u
XF3n n3n vfix n3n gnd sg13_lv_nmos w=0.62u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.9u pd=1.9u
XRx1 vcc vfix gnd rppd w=0.5u l=19u         ; 10 kohm
XRx2 vfix gnd gnd rppd w=0.5u l=27u         ; 14 kohm, gates and follower drain at 1.0 to 1.1 V
XCx vfix gnd cap_cmim w=20u l=20u           ; 0.6 pF decoupling

* vtune filter and taps
XRt vtune vg1 gnd rppd w=1u l=8u            ; 2 kohm with 2 pF, pole near 40 MHz
XCt1 vg1 gnd cap_cmim w=36u l=36u
XRt1 vg1 vg2 gnd rppd w=0.5u l=22.8u        ; taps at 1, 0.88, 0.78 and 0.7 of vtune
XRt2 vg2 vg3 gnd rppd w=0.5u l=19u
XRt3 vg3 vg4 gnd rppd w=0.5u l=15.1u
XRt4 vg4 gnd gnd rppd w=0.5u l=134u         ; 100 kohm string, 12 uA at 1.2 V
XCt2 vg2 gnd cap_cmim w=36u l=36u
XCt3 vg3 gnd cap_cmim w=36u l=36u
XCt4 vg4 gnd cap_cmim w=36u l=36u

* output coupling
* The line sits at the threshold-tracking level, not at the emitter of the
* first cell, so each side leaves through its own cap_cmim.
XCop n3p outp cap_cmim w=45u l=45u          ; 3 pF, small high-pass delay
XCon n3n outn cap_cmim w=45u l=45u

* threshold-tracking line bias
* The line sits one NMOS threshold below a flat voltage, so the varactors
* switch at the same vtune whatever the threshold does.
XR0 iref gnd gnd rppd w=1u l=30u            ; 8 kohm, 0.4 V from 50 uA
XMf vfix iref vref gnd sg13_lv_nmos w=128u l=1u ng=16 as=38p ad=38p ps=160u pd=160u  ; follower in weak inversion, body effect as the varactors
XRf vref gnd gnd rppd w=1u l=76u            ; 20 kohm follower load
XCf vref gnd cap_cmim w=20u l=20u           ; 0.6 pF, line bias decoupling
XRbp vref inp gnd rppd w=0.5u l=10u         ; 5 kohm line feed
XRbn vref inn gnd rppd w=0.5u l=10u
.ends lc_line
