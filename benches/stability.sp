* stability: bandgap amplifier loop gain of bias_banba by double injection

* supply
Vcc vcc 0 {vdd}

* loop probe between amplifier output and mirror gates
Vprobe lpb lpa dc 0 ac 0
Iprobe 0 lpa dc 0 ac 0

* device under test
Xbias vcc 0 out1 out2 out3 out4 outref lpa lpb bias_banba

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
save vcc lpa lpb xbias.core1 xbias.core8 xbias.sense vprobe#branch vmeas1#branch vmeasref#branch

* operating point
* A core left at zero current or a point that did not converge must give no figure,
* so the point is checked against the running core before any AC run. The start-up
* loop is open here because XMKICK is off, so the probe sees the amplifier loop alone,
* including the amplifier tail that hangs on the mirror gates.
op
let core_offset = abs(v(xbias.core1) - v(xbias.core8))
let ptat_ua = i(vmeas1) * 1e6
let ref_ua = i(vmeasref) * 1e6
let kick = v(xbias.sense)
if ptat_ua < 100 or ptat_ua > 400 or ref_ua < 25 or ref_ua > 100 or core_offset > 0.01 or kick > 0.3
  echo "stability: operating point rejected, ptat $&ptat_ua uA, iref $&ref_ua uA, core offset $&core_offset V, sense $&kick V"
  quit 1
end

* voltage and current injection, combined by meas/stability.tcl
shell rm -f stability_*.raw
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 40 10 100g
write stability_voltage.raw v(lpa) v(lpb)
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 10 100g
write stability_current.raw i(vprobe)
.endc

.end
