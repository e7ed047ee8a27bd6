* two blocks behind three logic outputs: a gate behind a series resistor, a divider to ground, and a pull-up to vcc
.subckt ctrl vdd gnd a b c
.ends ctrl
.subckt block vcc gnd a b c
XRa a ag gnd rhigh w=0.5u l=5u
XMa d ag gnd gnd sg13_lv_nmos w=1u l=0.13u
XCa ag gnd cap_cmim w=3u l=3u
XRb b bf gnd rppd w=0.5u l=3.8u
XRc bf gnd gnd rppd w=0.5u l=34u
XRd vcc cm gnd rppd w=1u l=5u
XRe cm c gnd rhigh w=0.5u l=37u
.ends block
Xctrl vdd 0 a b c ctrl
Xblock vcc 0 a b c block
.end
