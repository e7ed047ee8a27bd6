* Gm-RC delay cell: switched common-base pair with RC interstage
.subckt gmrc_cell vcc gnd inp inn thrup thrun outp outn en sel_thru split ibias

* common-base switch pairs
XQtp ctp btp inp gnd npn13G2 Nx=8          ; 4 mA at tt, a third of ikf at 105 C
XQop outp bop inp gnd npn13G2 Nx=8
XQtn ctn btn inn gnd npn13G2 Nx=8
XQon outn bon inn gnd npn13G2 Nx=8

* base resistors
* They make the next cell's emitter look inductive (about rb/wT), which gives
* the hop its complex pole pair and keeps its delay flat to 40 GHz.
XRBtp bt btp gnd rppd w=10u l=0.5u         ; about 20 ohm, with the extracted wiring the hop stays flat at ss_hot
XRBtn bt btn gnd rppd w=10u l=0.5u
XRBop bo bop gnd rppd w=10u l=0.5u
XRBon bo bon gnd rppd w=10u l=0.5u

* thru loads
XRlp vcc ctp gnd rppd w=10u l=3u           ; 78 ohm, 0.31 V drop at 4 mA
XRln vcc ctn gnd rppd w=10u l=3u

* delay capacitance
XCdp ctp gnd cap_cmim w=2.6u l=2.6u        ; 10 fF, with the wiring sets R'C', bottom plate on ground
XCdn ctn gnd cap_cmim w=2.6u l=2.6u

* coupling to the next cell
* cap_rfcmim carries the bottom plate and the substrate under it. The bottom
* plate faces the series resistor, the low-impedance side.
XCcp ctp cxp gnd cap_rfcmim w=26u l=26u    ; 1 pF
XCcn ctn cxn gnd cap_rfcmim w=26u l=26u
XRsp cxp thrup gnd rppd w=49u l=0.5u       ; 4 ohm, damps the hop's pole pair
XRsn cxn thrun gnd rppd w=49u l=0.5u

* tail mirror
XMd ibias ibias gnd gnd sg13_lv_nmos w=4u l=0.25u ng=2 as=1.2p ad=1.2p ps=9u pd=9u          ; 200 uA reference diode
XRg ibias gmain gnd rppd w=0.5u l=20u      ; isolates the diode from the power-down switch
XMtp inp gmain gnd gnd sg13_lv_nmos w=90u l=0.25u ng=30 rfmode=1 as=27p ad=27p ps=186u pd=186u      ; 22.5 x diode, 4 mA at tt, 3 um fingers
XMtn inn gmain gnd gnd sg13_lv_nmos w=90u l=0.25u ng=30 rfmode=1 as=27p ad=27p ps=186u pd=186u
XMkp inp ibias gnd gnd sg13_lv_nmos w=1u l=0.25u ng=1 rfmode=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u      ; keep-alive, 1% of the tail
XMkn inn ibias gnd gnd sg13_lv_nmos w=1u l=0.25u ng=1 rfmode=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMoff gmain enb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u       ; only holds a gate line low

* base replica
XRrc vcc vbr gnd rppd w=2u l=8.2u          ; 1.1 kohm, about 0.5 mA
XQr vbr vbr er gnd npn13G2 Nx=1             ; Vbe replica, 0.5 mA
XRre er gnd gnd rppd w=2u l=11u            ; 1.4 kohm, emitters near 0.3 V
XCr vbr gnd cap_cmim w=10u l=10u           ; 150 fF replica decoupling

* base feeds and lowering
XRbt vbr bt gnd rppd w=1u l=5.5u           ; 1.5 kohm
XRbo vbr bo gnd rppd w=1u l=5.5u
XCbt bt gnd cap_cmim w=10u l=10u           ; 0.15 pF common-mode bypass, 0.23 ns rise
XCbo bo gnd cap_cmim w=10u l=10u
XRpt bt ct gnd rppd w=1u l=12u             ; 3.1 kohm with the cascode lowers a base by about 0.35 V
XRpo bo co gnd rppd w=1u l=12u
XMct ct vbr pdt gnd sg13_hv_nmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=66u pd=66u     ; cascode, holds the lv switch drain under 0.9 V
XMco co vbr pdo gnd sg13_hv_nmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=66u pd=66u     ; gate on vbr as the thru side, so the depth never follows the logic supply
XMlt pdt seln gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u         ; switch well below 3.1 kohm
XMlo pdo go gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XRdo pdo gnd gnd rhigh w=0.5u l=37u        ; 100 kohm, holds pdo while both switches are off

* switching order
* The lowering of a base starts only after the other base has risen, so the
* emitters never follow two lowered bases down.
XRgo sel_thru go gnd rhigh w=0.5u l=10u    ; 27 kohm, 1.2 ns with the wiring, so the thru base is up before the out base falls
XCgo go gnd cap_cmim w=5u l=5u             ; 37 fF beside the switch gate

* control inputs
* Each logic input reaches only gates, behind a series resistor and a small
* capacitor that take the standard cell's edge overshoot off the lv gates.
XRsf sel_thru sf gnd rhigh w=0.5u l=1.85u  ; 5 kohm, 0.1 ns with the wiring, so the thru base still rises first
XCsf sf gnd cap_cmim w=3u l=3u             ; 13 fF, the smallest plate that the gate line wiring does not swamp
XRpf split pf gnd rhigh w=0.5u l=5u        ; 13.6 kohm, 0.33 ns with the wiring
XCpf pf gnd cap_cmim w=3u l=3u
XRef en ef gnd rhigh w=0.5u l=5u           ; 13.6 kohm, the tail may follow the enable slowly
XCef ef gnd cap_cmim w=3u l=3u

* control inverters
* Logic at 0 V must select the out collector and power the tail down, so the
* thru base and the tail switch take inverted copies made here. Their high
* level is a divided vbr, because vbr reaches 1.43 V at ff_cold while both
* bases are up during a code change.
XRsi vbr seln gnd rhigh w=0.5u l=37u       ; 100 kohm pull-up
XRsd seln gnd gnd rhigh w=0.5u l=210u      ; 571 kohm, high level 0.85 of vbr
XCs seln gnd cap_cmim w=3u l=3u            ; 13 fF, delays the thru base lowering
XMsi seln sf gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u          ; 12 uA inverter
XMsp seln pf gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u          ; split holds the thru base up with sel_thru low
XRei vbr enb gnd rhigh w=0.5u l=37u
XRed enb gnd gnd rhigh w=0.5u l=210u
XCe enb gnd cap_cmim w=3u l=3u
XMei enb ef gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* split state
* With neither base lowered, vbr loses the lowering current and would lift
* both bases and the emitters by 0.17 V. A copy of the lowering path holds it.
XRh vbr hh gnd rppd w=1u l=17.5u           ; 4.6 kohm, base feed and lowering resistor in one
XMhc hh vbr hp gnd sg13_hv_nmos w=32u l=0.45u ng=4 as=9.6p ad=9.6p ps=66u pd=66u     ; as XMct, so the current matches
XMhs hp pf gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u         ; as XMlt

* The thru branch loses gain toward 40 GHz, most at the hot, slow corner,
* so a PTAT copy of the tail current lowers the out base by about 40 mV in
* the split state and moves the half step toward the middle of its hop.
XRtr bo tr gnd rhigh w=0.5u l=1.85u        ; 5 kohm, keeps the cascode's drain capacitance off bo
XMtc tr vbr tm gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u          ; cascode, keeps bo off the mirror in a cell that is off
XMtr tm gmain ts gnd sg13_lv_nmos w=1u l=0.25u as=0.3p ad=0.3p ps=2.6u pd=2.6u        ; 1/90 of the tail, 45 uA at tt
XMts ts pf gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u           ; source switch, so the mirror sees no holding current
XRdt ts gnd gnd rhigh w=0.5u l=7.4u       ; 20 kohm, holds ts while the switch is off, a few uA through the mirror
.ends gmrc_cell
