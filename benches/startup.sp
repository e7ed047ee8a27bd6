* startup: bias_banba settling after a 10 us supply ramp, both supply orders

* ramp timing
.param t_ramp=10u t_vcc=1u t_logic=11u

* supplies
Vcc vcc 0 pwl(0 0 {t_vcc} 0 {t_vcc+t_ramp} {vdd})
Vlogic vdd_logic 0 pwl(0 0 {t_logic} 0 {t_logic+t_ramp} {vdd_logic})
Rlogic vdd_logic 0 100k

* device under test, self-heating off because the model stalls at zero current
Xbias vcc 0 out1 out2 out3 out4 outref loop loop bias_banba selft=0

* tail mirror diodes of the three cells and out_gm, tap string of the LC line
Vmeas1 out1 tail1 0
Vmeas2 out2 tail2 0
Vmeas3 out3 tail3 0
Vmeas4 out4 tail4 0
Vmeasref outref ref 0
Xtail1 tail1 tail1 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xtail2 tail2 tail2 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xtail3 tail3 tail3 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xtail4 tail4 tail4 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xref ref 0 0 rppd w=1u l=30.4u

.control
set num_threads=1
save vcc vdd_logic vmeas1#branch vmeas2#branch vmeas3#branch vmeas4#branch vmeasref#branch
shell rm -f startup_*.raw

* VCC first and logic first, settling taken by meas/startup.tcl
set orders = ( vcc_first logic_first )
set vcc_starts = ( 1u 11u )
set logic_starts = ( 11u 1u )
foreach run 1 2
  set order = $orders[$run]
  alterparam t_vcc=$vcc_starts[$run]
  alterparam t_logic=$logic_starts[$run]
  reset
  tran 20n 60u
  write startup_{$order}.raw v(vcc) v(vdd_logic) i(vmeas1) i(vmeas2) i(vmeas3) i(vmeas4) i(vmeasref)
end
.endc

.end
