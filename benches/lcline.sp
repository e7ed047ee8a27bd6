* lcline: LC line at least and most capacitance, terminated by RM and cell 1

* supplies, control and bias
Vcc vcc 0 {vdd}
Von on 0 {vdd_logic}
Voff off 0 0
Vlo vlo 0 0
Vhi vhi 0 1.2
Iref1 vcc ir1 50u
Iref2 vcc ir2 50u
Bib1 vcc ib1 I=200u*(temper+273.15)/300.15
Bib2 vcc ib2 I=200u*(temper+273.15)/300.15

* sources: 100 ohm differential through the input coupling
Vap ap 0 dc 0 ac 0.5
Van an 0 dc 0 ac -0.5
Rap ap pap 50
Ran an pan 50
XCap pap lap cap_cmim w=60u l=60u
XCan pan lan cap_cmim w=60u l=60u
XRpap pap 0 0 rppd w=0.5u l=20u
XRpan pan 0 0 rppd w=0.5u l=20u
Vbp bp 0 dc 0 ac 0.5
Vbn bn 0 dc 0 ac -0.5
Rbp bp pbp 50
Rbn bn pbn 50
XCbp pbp lbp cap_cmim w=60u l=60u
XCbn pbn lbn cap_cmim w=60u l=60u
XRpbp pbp 0 0 rppd w=0.5u l=20u
XRpbn pbn 0 0 rppd w=0.5u l=20u

* lines at vtune 0 and 1.2 V
XLlo lap lan oap oan vlo ir1 vcc 0 lc_line
XLhi lbp lbn obp obn vhi ir2 vcc 0 lc_line

* next stage: RM and cell 1
XRmap oap eap 0 rppd w=4.26u l=0.5u
XRman oan ean 0 rppd w=4.26u l=0.5u
XRmbp obp ebp 0 rppd w=4.26u l=0.5u
XRmbn obn ebn 0 rppd w=4.26u l=0.5u
XCa vcc 0 eap ean tap tan sap san on off ib1 gmrc_cell
XCb vcc 0 ebp ebn tbp tbn sbp sbn on off ib2 gmrc_cell
XRd1 tap 0 0 rppd w=5u l=0.5u
XRd2 tan 0 0 rppd w=5u l=0.5u
XRd3 tbp 0 0 rppd w=5u l=0.5u
XRd4 tbn 0 0 rppd w=5u l=0.5u
XRl1 vcc sap 0 rppd w=10u l=2.2u
XRl2 vcc san 0 rppd w=10u l=2.2u
XRl3 vcc sbp 0 rppd w=10u l=2.2u
XRl4 vcc sbn 0 rppd w=10u l=2.2u

.control
set num_threads=1
op
let ok = (v(eap) gt 0.15) and (v(xllo.vref) gt 0.1) and (v(xllo.vref) lt 0.7)
if ok
  echo "line_bias_v = $&v(xllo.vref)"
else
  echo "operating point out of range"
  quit 3
end
ac lin 81 20e9 40e9
let h_lo = v(oap) - v(oan)
let h_hi = v(obp) - v(obn)
write lcline.raw h_lo h_hi
.endc
.end
