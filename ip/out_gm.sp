* Output transconductor: three degenerated slices into 100 ohm differential
.subckt out_gm vcc gnd inp inn outp outn ibias g1 g2

* summing-node loads
* The series inductors peak the summing-node pole, so the common path
* compresses less than the RF-model line expands.
XRsp vcc lsp gnd rppd w=10u l=1u            ; 33 ohm, sets the summing-node pole
XRsn vcc lsn gnd rppd w=10u l=1u
XLsp lsp inp ind_q15 l=60p                  ; shunt peaking, m near 0.3
XLsn lsn inn ind_q15 l=60p

* output pull-ups
XRop vcc outp gnd rppd w=10u l=1.8u         ; 50 ohm, back-matched to the load
XRon vcc outn gnd rppd w=10u l=1.8u

* slice 1, always on
XQ1p outn inp e1p gnd npn13G2 Nx=2          ; 2 mA a side
XQ1n outp inn e1n gnd npn13G2 Nx=2
XRe1 e1p e1n gnd rppd w=4u l=3u             ; 2 x 98 ohm, 0.2 V of degeneration
XM1p e1p bias gnd gnd sg13_lv_nmos w=41u l=0.25u ng=14 as=12p ad=12p ps=86u pd=86u rfmode=1        ; 10.2 x diode
XM1n e1n bias gnd gnd sg13_lv_nmos w=41u l=0.25u ng=14 as=12p ad=12p ps=86u pd=86u rfmode=1

* slice 2, on from one hop
XQ2p outn inp e2p gnd npn13G2 Nx=1          ; 1.1 mA a side, 0.54 of slice 1
XQ2n outp inn e2n gnd npn13G2 Nx=1
XRe2 e2p e2n gnd rppd w=2u l=2.68u          ; 2 x 181 ohm
XS2p e2p g1f t2p gnd sg13_lv_nmos w=10u l=0.13u ng=4 as=3p ad=3p ps=22u pd=22u rfmode=1         ; enable switch, tens of mV at 1.1 mA
XS2n e2n g1f t2n gnd sg13_lv_nmos w=10u l=0.13u ng=4 as=3p ad=3p ps=22u pd=22u rfmode=1
XM2p t2p bias gnd gnd sg13_lv_nmos w=22u l=0.25u ng=8 as=6.6p ad=6.6p ps=46u pd=46u rfmode=1       ; 5.5 x diode
XM2n t2n bias gnd gnd sg13_lv_nmos w=22u l=0.25u ng=8 as=6.6p ad=6.6p ps=46u pd=46u rfmode=1
XK2p e2p bias gnd gnd sg13_lv_nmos w=0.4u l=0.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u rfmode=1       ; keep-alive, 20 uA
XK2n e2n bias gnd gnd sg13_lv_nmos w=0.4u l=0.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u rfmode=1

* slice 3, on from two hops
XQ3p outn inp e3p gnd npn13G2 Nx=1          ; 1.7 mA a side, 0.83 of slice 1
XQ3n outp inn e3n gnd npn13G2 Nx=1
XRe3 e3p e3n gnd rppd w=2u l=1.72u          ; 2 x 118 ohm
XS3p e3p g2f t3p gnd sg13_lv_nmos w=10u l=0.13u ng=4 as=3p ad=3p ps=22u pd=22u rfmode=1         ; enable switch, tens of mV at 1.7 mA
XS3n e3n g2f t3n gnd sg13_lv_nmos w=10u l=0.13u ng=4 as=3p ad=3p ps=22u pd=22u rfmode=1
XM3p t3p bias gnd gnd sg13_lv_nmos w=34u l=0.25u ng=12 as=10p ad=10p ps=71u pd=71u rfmode=1         ; 8.5 x diode
XM3n t3n bias gnd gnd sg13_lv_nmos w=34u l=0.25u ng=12 as=10p ad=10p ps=71u pd=71u rfmode=1
XK3p e3p bias gnd gnd sg13_lv_nmos w=0.4u l=0.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u rfmode=1
XK3n e3n bias gnd gnd sg13_lv_nmos w=0.4u l=0.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u rfmode=1

* switch gate drive
* The gates sit at 0.9 of the logic level behind a divider, so a logic
* edge that overshoots vdd_logic at 1.32 V stays under the lv limit.
XRa1 g1 g1f gnd rppd w=0.5u l=3.8u          ; 2 kohm, with the gates a 50 ps filter
XRb1 g1f gnd gnd rppd w=0.5u l=34u          ; 18 kohm, 66 uA from the logic at 1.32 V
XRa2 g2 g2f gnd rppd w=0.5u l=3.8u
XRb2 g2f gnd gnd rppd w=0.5u l=34u

* tail mirror
XMd ibias ibias gnd gnd sg13_lv_nmos w=4u l=0.25u ng=2 as=1.2p ad=1.2p ps=9u pd=9u          ; 200 uA reference diode
XRg ibias bias gnd rppd w=0.5u l=20u        ; 10 kohm with 150 fF filters the mirror gates
XCg bias gnd cap_cmim w=10u l=10u
.ends out_gm
