* stability: bandgap amplifier loop gain of bias_banba by double injection

* supply
Vcc vcc 0 {vdd}

* loop probe between amplifier output and mirror gates
Vprobe lpb lpa dc 0 ac 0
Iprobe 0 lpa dc 0 ac 0

* device under test
Xbias vcc 0 out1 out2 out3 out4 outref lpa lpb bias_banba

* tail mirror diodes of the three cells and out_gm, reference resistor of the LC line
Vmeas1 out1 tail1 0
Vmeas2 out2 tail2 0
Vmeas3 out3 tail3 0
Vmeas4 out4 tail4 0
Vmeasref outref ref 0
Xtail1 tail1 tail1 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xtail2 tail2 tail2 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xtail3 tail3 tail3 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xtail4 tail4 tail4 0 0 sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xref ref 0 0 rppd w=1u l=14u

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

* voltage injection
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 40 10 100g
let vx1 = v(lpa)
let vy1 = v(lpb)
set voltage_plot = $curplot

* current injection
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 10 100g
let jx2 = -i(Vprobe)

* Middlebrook combination of the two return ratios
let tv = -{$voltage_plot}.vx1 / {$voltage_plot}.vy1
let ti = (1 - jx2) / jx2
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi

* negative feedback at low frequency is required before margins mean anything
let dc_gain_db = loop_db[0]
let dc_deg = loop_deg[0]
if dc_gain_db < 20 or abs(dc_deg) > 30
  echo "stability: loop is not negative feedback at 10 Hz, $&dc_gain_db dB, $&dc_deg deg"
  quit 1
end

* unity-gain crossing and phase margin
let f_unity = -1
meas ac f_unity when loop_db=0 fall=1
if f_unity < 0
  echo "stability: no unity-gain crossing below 100 GHz"
  quit 1
end
let deg_unity = 1
meas ac deg_unity find loop_deg at=f_unity
if deg_unity > 0
  echo "stability: phase at crossover not measured"
  quit 1
end
let pm = 180 + deg_unity

* gain margin at the first -180 deg crossing
let f_180 = -1
meas ac f_180 when loop_deg=-180 cross=1
if f_180 < 0
  echo "stability: phase never reaches -180 deg below 100 GHz, gain margin not measured"
  quit 1
end
let db_180 = 100
meas ac db_180 find loop_db at=f_180
if db_180 > 99
  echo "stability: gain at -180 deg not measured"
  quit 1
end
let gm = -db_180

echo "dc_loop_gain_db = $&dc_gain_db"
let f_unity_mhz = f_unity / 1e6
echo "unity_gain_mhz = $&f_unity_mhz"
echo "phase_margin_deg = $&pm"
echo "gain_margin_db = $&gm"
.endc

.end
