* bias_banba: current-mode bandgap with PTAT outputs and a flat reference current
.subckt bias_banba vcc gnd iptat1 iptat2 iptat3 iptat4 iref lpa lpb selft=1

* core diodes
XQ1 core1 core1 gnd gnd npn13G2 Nx=1 selft={selft}    ; unit emitter, 20 uA PTAT at 27 C
XQ8 diode8 diode8 gnd gnd npn13G2 Nx=8 selft={selft}  ; 8x emitter for dVbe = VT ln 8

* core resistors
* The amplifier takes 0.8 of each branch voltage from a tap on R2, which offsets the
* tail's rise from the pair's bulk on vcc at -40 C and 1.71 V. The tail still runs into
* triode there, which only lowers the loop gain.
XR1 core8 diode8 gnd rppd w=2u l=21.15u              ; 2.8 kohm, 20 uA from dVbe at 27 C
XR2T1 core1 tap1 gnd rppd w=1u l=13.2u               ; R2 upper 0.2, 66 um and 17 kohm in all
XR2B1 tap1 gnd gnd rppd w=1u l=52.8u                 ; R2 lower 0.8, Vbe/R2 cancels the PTAT slope
XR2T8 core8 tap8 gnd rppd w=1u l=13.2u               ; matches XR2T1
XR2B8 tap8 gnd gnd rppd w=1u l=52.8u                 ; matches XR2B1

* core mirror
XM1 core1 lpb vcc vcc sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u      ; 64 uA branch at 1.3 uA/sq, Vsg near 0.9 V
XM8 core8 lpb vcc vcc sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u      ; matches XM1
XMREF iref lpb vcc vcc sg13_hv_pmos w=39u l=1u ng=4 as=10.34p ad=7.41p ps=60.62u pd=40.52u ; 50 uA, 39/50 of the branch

* amplifier
* The output sits one mirror Vsg below vcc, so the pair's bulk goes to vcc: the body
* effect then lifts the tail with the supply, and XMIN1 keeps 0.35 V across it at
* 105 C and 1.89 V, where a bulk on the tail left it 0.19 V and in triode.
* lpa stands off the load diode by up to 0.35 V, and the offset this gives lifts the
* PTAT current at 105 C by about 2% over an ideal amplifier's. The load width sets
* that offset, which holds the outputs within 1% of where the channel was tuned.
XMTAIL tail lpb vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u        ; 13 uA, 1/5 of the branch
XMIN8 mirror tap8 tail vcc sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u    ; near weak inversion, 160 um2 for a low offset
XMIN1 lpa tap1 tail vcc sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u       ; matches XMIN8
XMLOAD8 mirror mirror gnd gnd sg13_hv_nmos w=14u l=8u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u ; long for gain, width sets the systematic offset
XMLOAD1 lpa mirror gnd gnd sg13_hv_nmos w=14u l=8u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u   ; matches XMLOAD8
XCC lpb vcc cap_cmim w=20u l=20u                                                                 ; about 0.6 pF, dominant pole on the mirror gates

* PTAT copy
XQC ptat core1 gnd gnd npn13G2 Nx=1 selft={selft}     ; shares Vbe of XQ1, 20 uA PTAT
XMPTAT ptat ptat vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u          ; 20 uA diode, 1 uA/sq as the outputs
XMOUT1 iptat1 ptat vcc vcc sg13_hv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u        ; 200 uA, 10x the diode, saturated down to 0.7 V Vsd
XMOUT2 iptat2 ptat vcc vcc sg13_hv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u        ; as XMOUT1
XMOUT3 iptat3 ptat vcc vcc sg13_hv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u        ; as XMOUT1
XMOUT4 iptat4 ptat vcc vcc sg13_hv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u        ; as XMOUT1

* start-up
* The kick is released by the PTAT copy, not by the branch voltage, because the core
* also balances at any low current where the diodes are off and R2 carries it all.
XMPULL sense gnd vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak pull-up, 0.3 to 0.8 uA
XMLEG qualify ptat vcc vcc sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 2 uA, 1/10 of the PTAT diode
XMQUAL qualify qualify gnd gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode for the sense mirror
XMSENSE sense qualify gnd gnd sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2x, beats the pull-up 4 to 1 at -40 C
XMKICK lpb sense gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; pulls the gates down while the core is off

.ends bias_banba
