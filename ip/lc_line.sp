* Varactor-loaded LC line, three pi sections a side
.subckt lc_line inp inn outp outn vtune iref vcc gnd

* series inductors
XL1p inp n1p ind_q15 l=138p                 ; 50 ohm at the geometric mean of C
XL2p n1p n2p ind_q15 l=138p
XL3p n2p n3p ind_q15 l=138p
XL1n inn n1n ind_q15 l=138p
XL2n n1n n2n ind_q15 l=138p
XL3n n2n n3n ind_q15 l=138p

* varactors: channel on the line, gate on vtune
XV0p inp vg inp gnd sg13_lv_nmos w=5.3u l=0.5u ng=5 as=1.6p ad=1.6p ps=12u pd=12u        ; half node, 33 fF at Cmax
XV1p n1p vg n1p gnd sg13_lv_nmos w=10.6u l=0.5u ng=10 as=3.2p ad=3.2p ps=23u pd=23u      ; 65 fF at Cmax
XV2p n2p vg n2p gnd sg13_lv_nmos w=10.6u l=0.5u ng=10 as=3.2p ad=3.2p ps=23u pd=23u
XV3p n3p vg n3p gnd sg13_lv_nmos w=5.3u l=0.5u ng=5 as=1.6p ad=1.6p ps=12u pd=12u
XV0n inn vg inn gnd sg13_lv_nmos w=5.3u l=0.5u ng=5 as=1.6p ad=1.6p ps=12u pd=12u
XV1n n1n vg n1n gnd sg13_lv_nmos w=10.6u l=0.5u ng=10 as=3.2p ad=3.2p ps=23u pd=23u
XV2n n2n vg n2n gnd sg13_lv_nmos w=10.6u l=0.5u ng=10 as=3.2p ad=3.2p ps=23u pd=23u
XV3n n3n vg n3n gnd sg13_lv_nmos w=5.3u l=0.5u ng=5 as=1.6p ad=1.6p ps=12u pd=12u

* fixed shunt capacitance
* Inverted gates cut the capacitance ratio of a node to 2.5, so Z0 stays
* within 40 to 63 ohm over vtune. Being oxide like the varactors, they keep
* the ratio, and with it the fine range, across the process corners.
XF0p inp vfix inp gnd sg13_lv_nmos w=0.8u l=0.5u ng=1 as=0.25p ad=0.25p ps=2.2u pd=2.2u   ; 5 fF, half node
XF1p n1p vfix n1p gnd sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.5p ad=0.5p ps=3.8u pd=3.8u     ; 10 fF
XF2p n2p vfix n2p gnd sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.5p ad=0.5p ps=3.8u pd=3.8u
XF3p n3p vfix n3p gnd sg13_lv_nmos w=0.8u l=0.5u ng=1 as=0.25p ad=0.25p ps=2.2u pd=2.2u
XF0n inn vfix inn gnd sg13_lv_nmos w=0.8u l=0.5u ng=1 as=0.25p ad=0.25p ps=2.2u pd=2.2u
XF1n n1n vfix n1n gnd sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.5p ad=0.5p ps=3.8u pd=3.8u
XF2n n2n vfix n2n gnd sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.5p ad=0.5p ps=3.8u pd=3.8u
XF3n n3n vfix n3n gnd sg13_lv_nmos w=0.8u l=0.5u ng=1 as=0.25p ad=0.25p ps=2.2u pd=2.2u
XRx1 vcc vfix gnd rppd w=0.5u l=19u         ; 10 kohm
XRx2 vfix gnd gnd rppd w=0.5u l=27u         ; 14 kohm, gates at 1.0 to 1.1 V
XCx vfix gnd cap_cmim w=20u l=20u

* vtune filter
XRt vtune vg gnd rppd w=1u l=8u             ; 2 kohm with 2 pF, pole near 40 MHz
XCt vg gnd cap_cmim w=36u l=36u

* output coupling
* The line sits at the threshold-tracking level, not at the emitter of the
* first cell, so each side leaves through its own cap_cmim.
XCop n3p outp cap_cmim w=45u l=45u          ; 3 pF, small high-pass delay
XCon n3n outn cap_cmim w=45u l=45u

* threshold-tracking line bias
* The line sits one NMOS threshold below a flat voltage, so the varactors
* switch at the same vtune whatever the threshold does.
XR0 iref gnd gnd rppd w=1u l=61u            ; 16 kohm, 0.8 V from 50 uA
XMf nd iref vref gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; follower, body effect as the varactors
XRd vcc nd gnd rppd w=1u l=100u             ; keeps the follower drain near 1 V
XRf vref gnd gnd rppd w=1u l=38u            ; 10 kohm follower load
XCf vref gnd cap_cmim w=20u l=20u
XRbp vref inp gnd rppd w=0.5u l=10u         ; 5 kohm line feed
XRbn vref inn gnd rppd w=0.5u l=10u
.ends lc_line
