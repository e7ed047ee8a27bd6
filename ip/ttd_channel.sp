* GABLE true-time-delay channel
.subckt ttd_channel vcc vdd_logic gnd inp inn outp outn vtune coarse0 coarse1 coarse2 upd rst_n selft=1

* input coupling and pin bias
* The bottom plate faces the 50 ohm pin, away from the line.
XCbp lip inp cap_cmim w=36u l=36u           ; 2 pF, 0.15 ps of high-pass delay slope
XCbn lin inn cap_cmim w=36u l=36u
CBbp inp gnd 13.1f                          ; bottom plate, 1296 um2 and 144 um of edge
CBbn inn gnd 13.1f
XRpp inp gnd gnd rppd w=0.5u l=20u          ; 10 kohm holds the pins at ground
XRpn inn gnd gnd rppd w=0.5u l=20u

* fine delay
Xline lip lin lop lon vtune iref vcc gnd lc_line
XRmp lop e1p gnd rppd w=4.26u l=0.5u        ; RM, 47 ohm with cell 1 terminates the line
XRmn lon e1n gnd rppd w=4.26u l=0.5u

* coarse delay
Xcell1 vcc gnd e1p e1n e2p e2n sump sumn ven thru1 split1 ip1 gmrc_cell
Xcell2 vcc gnd e2p e2n e3p e3n sump sumn en2 thru2 split2 ip2 gmrc_cell
Xcell3 vcc gnd e3p e3n e4p e4n sump sumn en3 gnd gnd ip3 gmrc_cell
XRdp e4p gnd gnd rppd w=5u l=0.5u          ; dummy next cell behind cell 3
XRdn e4n gnd gnd rppd w=5u l=0.5u

* output transconductor
Xout vcc gnd sump sumn outp outn ip4 gm1 gm2 gm3 gm4 out_gm

* cell 1 enable from VCC
* Cell 1 must run with the logic supply off, so its enable comes from a
* divider that stays under 1.2 V at 1.89 V.
XRv1 vcc ven gnd rppd w=0.5u l=19u          ; 10 kohm
XRv2 ven gnd gnd rppd w=0.5u l=27u          ; 14 kohm, ven 0.99 to 1.10 V
XCv ven gnd cap_cmim w=10u l=10u

* bias
Xbias vcc gnd ip1 ip2 ip3 ip4 iref loop loop bias_banba selft={selft}

* control
Xctrl vdd_logic gnd coarse0 coarse1 coarse2 upd rst_n thru1 split1 thru2 split2 en2 en3 gm1 gm2 gm3 gm4 ttd_ctrl

* estimated wire loads between blocks
* The drawn cell brings its own wiring in its extracted netlist, so these
* stand only for the routes between blocks. The kit has no wire model that
* ngspice can use, so they are plain capacitors.
CWe1p e1p gnd 5f               ; RM to cell 1
CWe1n e1n gnd 5f
CWe2p e2p gnd 5f               ; abutted cells, short links
CWe2n e2n gnd 5f
CWe3p e3p gnd 5f
CWe3n e3n gnd 5f
CWsp sump gnd 15f              ; about 550 um of top metal across three cells
CWsn sumn gnd 15f
CWop outp gnd 10f
CWon outn gnd 10f
.ends ttd_channel
