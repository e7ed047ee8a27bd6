* Output transconductor: degenerated slices, one gm level a state, into 100 ohm differential
.subckt out_gm vcc gnd inp inn outp outn ibias gm1 gm2 gm3 gm4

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

* slice 0, always on
XQ0p outn inp e0p gnd npn13G2 Nx=2          ; 2 mA a side
XQ0n outp inn e0n gnd npn13G2 Nx=2
XRe0 e0p e0n gnd rppd w=4u l=3u             ; 2 x 98 ohm, 0.2 V of degeneration
XM0p e0p bias gnd gnd sg13_lv_nmos w=41u l=0.25u ng=14 as=12p ad=12p ps=86u pd=86u rfmode=1        ; 10.2 x diode
XM0n e0n bias gnd gnd sg13_lv_nmos w=41u l=0.25u ng=14 as=12p ad=12p ps=86u pd=86u rfmode=1

* switched slices
* Each slice scales current and degeneration together, so its gm is a fixed
* fraction of slice 0 over temperature. The thermometer sum gives 1.00,
* 1.36, 1.54, 2.10 and 2.37 times slice 0 in states 0 to 4.
XQ1p outn inp e1p gnd npn13G2 Nx=1          ; 0.36 of slice 0, 0.72 mA a side
XQ1n outp inn e1n gnd npn13G2 Nx=1
XRe1 e1p e1n gnd rppd w=1.5u l=3.1u         ; 2 x 272 ohm
XS1p e1p gm1f t1p gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=9u pd=9u rfmode=1         ; enable switch, tens of mV
XS1n e1n gm1f t1n gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=9u pd=9u rfmode=1
XM1p t1p bias gnd gnd sg13_lv_nmos w=14.8u l=0.25u ng=5 as=4.4p ad=4.4p ps=32u pd=32u rfmode=1     ; 3.7 x diode
XM1n t1n bias gnd gnd sg13_lv_nmos w=14.8u l=0.25u ng=5 as=4.4p ad=4.4p ps=32u pd=32u rfmode=1

XQ2p outn inp e2p gnd npn13G2 Nx=1          ; 0.18 of slice 0, 0.36 mA a side
XQ2n outp inn e2n gnd npn13G2 Nx=1
XRe2 e2p e2n gnd rppd w=0.75u l=3.1u        ; 2 x 544 ohm
XS2p e2p gm2f t2p gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u rfmode=1
XS2n e2n gm2f t2n gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u rfmode=1
XM2p t2p bias gnd gnd sg13_lv_nmos w=7.4u l=0.25u ng=3 as=2.2p ad=2.2p ps=17u pd=17u rfmode=1      ; 1.85 x diode
XM2n t2n bias gnd gnd sg13_lv_nmos w=7.4u l=0.25u ng=3 as=2.2p ad=2.2p ps=17u pd=17u rfmode=1

XQ3p outn inp e3p gnd npn13G2 Nx=1          ; 0.56 of slice 0, 1.12 mA a side
XQ3n outp inn e3n gnd npn13G2 Nx=1
XRe3 e3p e3n gnd rppd w=2.33u l=3.1u        ; 2 x 175 ohm
XS3p e3p gm3f t3p gnd sg13_lv_nmos w=10u l=0.13u ng=4 as=3p ad=3p ps=22u pd=22u rfmode=1
XS3n e3n gm3f t3n gnd sg13_lv_nmos w=10u l=0.13u ng=4 as=3p ad=3p ps=22u pd=22u rfmode=1
XM3p t3p bias gnd gnd sg13_lv_nmos w=23u l=0.25u ng=8 as=6.9p ad=6.9p ps=48u pd=48u rfmode=1       ; 5.75 x diode
XM3n t3n bias gnd gnd sg13_lv_nmos w=23u l=0.25u ng=8 as=6.9p ad=6.9p ps=48u pd=48u rfmode=1

XQ4p outn inp e4p gnd npn13G2 Nx=1          ; 0.27 of slice 0, 0.54 mA a side
XQ4n outp inn e4n gnd npn13G2 Nx=1
XRe4 e4p e4n gnd rppd w=1.1u l=3.1u         ; 2 x 363 ohm
XS4p e4p gm4f t4p gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u rfmode=1
XS4n e4n gm4f t4n gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u rfmode=1
XM4p t4p bias gnd gnd sg13_lv_nmos w=11.1u l=0.25u ng=4 as=3.3p ad=3.3p ps=24u pd=24u rfmode=1     ; 2.8 x diode
XM4n t4n bias gnd gnd sg13_lv_nmos w=11.1u l=0.25u ng=4 as=3.3p ad=3.3p ps=24u pd=24u rfmode=1

* keep-alive, 20 uA in every switched slice
XK1p e1p bias gnd gnd sg13_lv_nmos w=0.4u l=0.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u rfmode=1
XK1n e1n bias gnd gnd sg13_lv_nmos w=0.4u l=0.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u rfmode=1
XK2p e2p bias gnd gnd sg13_lv_nmos w=0.4u l=0.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u rfmode=1
XK2n e2n bias gnd gnd sg13_lv_nmos w=0.4u l=0.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u rfmode=1
XK3p e3p bias gnd gnd sg13_lv_nmos w=0.4u l=0.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u rfmode=1
XK3n e3n bias gnd gnd sg13_lv_nmos w=0.4u l=0.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u rfmode=1
XK4p e4p bias gnd gnd sg13_lv_nmos w=0.4u l=0.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u rfmode=1
XK4n e4n bias gnd gnd sg13_lv_nmos w=0.4u l=0.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u rfmode=1

* enable inputs
* The logic drives gates only. A series resistor with the switch gates and a
* small capacitor takes the standard cell's edge overshoot off the lv gates.
XRf1 gm1 gm1f gnd rhigh w=0.5u l=1.85u      ; 5 kohm, 60 ps with the gates
XCf1 gm1f gnd cap_cmim w=3u l=3u
XRf2 gm2 gm2f gnd rhigh w=0.5u l=1.85u
XCf2 gm2f gnd cap_cmim w=3u l=3u
XRf3 gm3 gm3f gnd rhigh w=0.5u l=1.85u
XCf3 gm3f gnd cap_cmim w=3u l=3u
XRf4 gm4 gm4f gnd rhigh w=0.5u l=1.85u
XCf4 gm4f gnd cap_cmim w=3u l=3u

* tail mirror
XMd ibias ibias gnd gnd sg13_lv_nmos w=4u l=0.25u ng=2 as=1.2p ad=1.2p ps=9u pd=9u          ; 200 uA reference diode
XRg ibias bias gnd rppd w=0.5u l=20u        ; 10 kohm with 150 fF filters the mirror gates
XCg bias gnd cap_cmim w=10u l=10u
.ends out_gm
