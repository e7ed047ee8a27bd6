* stress: largest npn13G2 Vce and sg13_lv terminal voltage over every setting
.include ip/ttd_channel.sp

* supplies
Vcc vcc 0 {vdd}
Vlog vdd_logic 0 {vdd_logic}
Vground ground 0 0

* control inputs through 100 ohm
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ec0 c0s 0 sel0 0 {vdd_logic}
Ec1 c1s 0 sel1 0 {vdd_logic}
Rc0 c0s coarse0 100
Rc1 c1s coarse1 100
Rup vdd_logic upd 100
Rrst vdd_logic rst_n 100
Vvt vts 0 0
Rvt vts vtune 100

* 100 ohm differential ports, no drive
Vsp sp 0 0
Vsn sn 0 0
Rsp sp inp 50
Rsn sn inn 50
Rload outp outn 100

Xch vcc vdd_logic 0 inp inn outp outn vtune coarse0 coarse1 upd rst_n ttd_channel

.control
set num_threads=1

* device list
* Signoff renumbers devices, so every device is given by its nodes as the
* bench sees them. Ports of a block take the name of the net they sit on.
* The standard cells of ttd_ctrl are left out, because they run from
* vdd_logic and see at most 1.32 V by construction. The sg13_hv devices
* are rated for 3.3 V and are not listed either.

* npn13G2: name, collector, emitter
set npn = ( )
* gmrc cells
set npn = ( $npn xch.xcell1.xqtp xch.xcell1.ctp xch.e1p )
set npn = ( $npn xch.xcell1.xqop xch.sump xch.e1p )
set npn = ( $npn xch.xcell1.xqtn xch.xcell1.ctn xch.e1n )
set npn = ( $npn xch.xcell1.xqon xch.sumn xch.e1n )
set npn = ( $npn xch.xcell1.xqr xch.xcell1.vbr xch.xcell1.er )
set npn = ( $npn xch.xcell2.xqtp xch.xcell2.ctp xch.e2p )
set npn = ( $npn xch.xcell2.xqop xch.sump xch.e2p )
set npn = ( $npn xch.xcell2.xqtn xch.xcell2.ctn xch.e2n )
set npn = ( $npn xch.xcell2.xqon xch.sumn xch.e2n )
set npn = ( $npn xch.xcell2.xqr xch.xcell2.vbr xch.xcell2.er )
set npn = ( $npn xch.xcell3.xqtp xch.xcell3.ctp xch.e3p )
set npn = ( $npn xch.xcell3.xqop xch.sump xch.e3p )
set npn = ( $npn xch.xcell3.xqtn xch.xcell3.ctn xch.e3n )
set npn = ( $npn xch.xcell3.xqon xch.sumn xch.e3n )
set npn = ( $npn xch.xcell3.xqr xch.xcell3.vbr xch.xcell3.er )
* out_gm
set npn = ( $npn xch.xout.xq1p outn xch.xout.e1p )
set npn = ( $npn xch.xout.xq1n outp xch.xout.e1n )
set npn = ( $npn xch.xout.xq2p outn xch.xout.e2p )
set npn = ( $npn xch.xout.xq2n outp xch.xout.e2n )
set npn = ( $npn xch.xout.xq3p outn xch.xout.e3p )
set npn = ( $npn xch.xout.xq3n outp xch.xout.e3n )
* bias_banba
set npn = ( $npn xch.xbias.xq1 xch.xbias.core1 ground )
set npn = ( $npn xch.xbias.xq8 xch.xbias.diode8 ground )
set npn = ( $npn xch.xbias.xqc xch.xbias.ptat ground )

* sg13_lv MOS: name, drain, gate, source, bulk
set mos = ( )
* lc_line
set mos = ( $mos xch.xline.xv0p1 xch.lip xch.xline.vg1 xch.lip ground )
set mos = ( $mos xch.xline.xv0p2 xch.lip xch.xline.vg2 xch.lip ground )
set mos = ( $mos xch.xline.xv0p3 xch.lip xch.xline.vg3 xch.lip ground )
set mos = ( $mos xch.xline.xv0p4 xch.lip xch.xline.vg4 xch.lip ground )
set mos = ( $mos xch.xline.xv1p1 xch.xline.n1p xch.xline.vg1 xch.xline.n1p ground )
set mos = ( $mos xch.xline.xv1p2 xch.xline.n1p xch.xline.vg2 xch.xline.n1p ground )
set mos = ( $mos xch.xline.xv1p3 xch.xline.n1p xch.xline.vg3 xch.xline.n1p ground )
set mos = ( $mos xch.xline.xv1p4 xch.xline.n1p xch.xline.vg4 xch.xline.n1p ground )
set mos = ( $mos xch.xline.xv2p1 xch.xline.n2p xch.xline.vg1 xch.xline.n2p ground )
set mos = ( $mos xch.xline.xv2p2 xch.xline.n2p xch.xline.vg2 xch.xline.n2p ground )
set mos = ( $mos xch.xline.xv2p3 xch.xline.n2p xch.xline.vg3 xch.xline.n2p ground )
set mos = ( $mos xch.xline.xv2p4 xch.xline.n2p xch.xline.vg4 xch.xline.n2p ground )
set mos = ( $mos xch.xline.xv3p1 xch.xline.n3p xch.xline.vg1 xch.xline.n3p ground )
set mos = ( $mos xch.xline.xv3p2 xch.xline.n3p xch.xline.vg2 xch.xline.n3p ground )
set mos = ( $mos xch.xline.xv3p3 xch.xline.n3p xch.xline.vg3 xch.xline.n3p ground )
set mos = ( $mos xch.xline.xv3p4 xch.xline.n3p xch.xline.vg4 xch.xline.n3p ground )
set mos = ( $mos xch.xline.xv0n1 xch.lin xch.xline.vg1 xch.lin ground )
set mos = ( $mos xch.xline.xv0n2 xch.lin xch.xline.vg2 xch.lin ground )
set mos = ( $mos xch.xline.xv0n3 xch.lin xch.xline.vg3 xch.lin ground )
set mos = ( $mos xch.xline.xv0n4 xch.lin xch.xline.vg4 xch.lin ground )
set mos = ( $mos xch.xline.xv1n1 xch.xline.n1n xch.xline.vg1 xch.xline.n1n ground )
set mos = ( $mos xch.xline.xv1n2 xch.xline.n1n xch.xline.vg2 xch.xline.n1n ground )
set mos = ( $mos xch.xline.xv1n3 xch.xline.n1n xch.xline.vg3 xch.xline.n1n ground )
set mos = ( $mos xch.xline.xv1n4 xch.xline.n1n xch.xline.vg4 xch.xline.n1n ground )
set mos = ( $mos xch.xline.xv2n1 xch.xline.n2n xch.xline.vg1 xch.xline.n2n ground )
set mos = ( $mos xch.xline.xv2n2 xch.xline.n2n xch.xline.vg2 xch.xline.n2n ground )
set mos = ( $mos xch.xline.xv2n3 xch.xline.n2n xch.xline.vg3 xch.xline.n2n ground )
set mos = ( $mos xch.xline.xv2n4 xch.xline.n2n xch.xline.vg4 xch.xline.n2n ground )
set mos = ( $mos xch.xline.xv3n1 xch.xline.n3n xch.xline.vg1 xch.xline.n3n ground )
set mos = ( $mos xch.xline.xv3n2 xch.xline.n3n xch.xline.vg2 xch.xline.n3n ground )
set mos = ( $mos xch.xline.xv3n3 xch.xline.n3n xch.xline.vg3 xch.xline.n3n ground )
set mos = ( $mos xch.xline.xv3n4 xch.xline.n3n xch.xline.vg4 xch.xline.n3n ground )
set mos = ( $mos xch.xline.xf0p xch.lip xch.xline.vfix xch.lip ground )
set mos = ( $mos xch.xline.xf1p xch.xline.n1p xch.xline.vfix xch.xline.n1p ground )
set mos = ( $mos xch.xline.xf2p xch.xline.n2p xch.xline.vfix xch.xline.n2p ground )
set mos = ( $mos xch.xline.xf3p xch.xline.n3p xch.xline.vfix xch.xline.n3p ground )
set mos = ( $mos xch.xline.xf0n xch.lin xch.xline.vfix xch.lin ground )
set mos = ( $mos xch.xline.xf1n xch.xline.n1n xch.xline.vfix xch.xline.n1n ground )
set mos = ( $mos xch.xline.xf2n xch.xline.n2n xch.xline.vfix xch.xline.n2n ground )
set mos = ( $mos xch.xline.xf3n xch.xline.n3n xch.xline.vfix xch.xline.n3n ground )
set mos = ( $mos xch.xline.xmf xch.xline.vfix xch.iref xch.xline.vref ground )
* gmrc cells
set mos = ( $mos xch.xcell1.xmd xch.ip1 xch.ip1 ground ground )
set mos = ( $mos xch.xcell1.xmtp xch.e1p xch.xcell1.gmain ground ground )
set mos = ( $mos xch.xcell1.xmtn xch.e1n xch.xcell1.gmain ground ground )
set mos = ( $mos xch.xcell1.xmkp xch.e1p xch.ip1 ground ground )
set mos = ( $mos xch.xcell1.xmkn xch.e1n xch.ip1 ground ground )
set mos = ( $mos xch.xcell1.xmoff xch.xcell1.gmain xch.xcell1.enb ground ground )
set mos = ( $mos xch.xcell1.xmlt xch.xcell1.pdt xch.xcell1.seln ground ground )
set mos = ( $mos xch.xcell1.xmlo xch.xcell1.pdo xch.h1 ground ground )
set mos = ( $mos xch.xcell1.xmsi xch.xcell1.seln xch.h1 ground ground )
set mos = ( $mos xch.xcell1.xmei xch.xcell1.enb xch.ven ground ground )
set mos = ( $mos xch.xcell2.xmd xch.ip2 xch.ip2 ground ground )
set mos = ( $mos xch.xcell2.xmtp xch.e2p xch.xcell2.gmain ground ground )
set mos = ( $mos xch.xcell2.xmtn xch.e2n xch.xcell2.gmain ground ground )
set mos = ( $mos xch.xcell2.xmkp xch.e2p xch.ip2 ground ground )
set mos = ( $mos xch.xcell2.xmkn xch.e2n xch.ip2 ground ground )
set mos = ( $mos xch.xcell2.xmoff xch.xcell2.gmain xch.xcell2.enb ground ground )
set mos = ( $mos xch.xcell2.xmlt xch.xcell2.pdt xch.xcell2.seln ground ground )
set mos = ( $mos xch.xcell2.xmlo xch.xcell2.pdo xch.h2 ground ground )
set mos = ( $mos xch.xcell2.xmsi xch.xcell2.seln xch.h2 ground ground )
set mos = ( $mos xch.xcell2.xmei xch.xcell2.enb xch.h1 ground ground )
set mos = ( $mos xch.xcell3.xmd xch.ip3 xch.ip3 ground ground )
set mos = ( $mos xch.xcell3.xmtp xch.e3p xch.xcell3.gmain ground ground )
set mos = ( $mos xch.xcell3.xmtn xch.e3n xch.xcell3.gmain ground ground )
set mos = ( $mos xch.xcell3.xmkp xch.e3p xch.ip3 ground ground )
set mos = ( $mos xch.xcell3.xmkn xch.e3n xch.ip3 ground ground )
set mos = ( $mos xch.xcell3.xmoff xch.xcell3.gmain xch.xcell3.enb ground ground )
set mos = ( $mos xch.xcell3.xmlt xch.xcell3.pdt xch.xcell3.seln ground ground )
set mos = ( $mos xch.xcell3.xmlo xch.xcell3.pdo ground ground ground )
set mos = ( $mos xch.xcell3.xmsi xch.xcell3.seln ground ground ground )
set mos = ( $mos xch.xcell3.xmei xch.xcell3.enb xch.h2 ground ground )
* out_gm
set mos = ( $mos xch.xout.xm1p xch.xout.e1p xch.xout.bias ground ground )
set mos = ( $mos xch.xout.xm1n xch.xout.e1n xch.xout.bias ground ground )
set mos = ( $mos xch.xout.xs2p xch.xout.e2p xch.h1 xch.xout.t2p ground )
set mos = ( $mos xch.xout.xm2p xch.xout.t2p xch.xout.bias ground ground )
set mos = ( $mos xch.xout.xk2p xch.xout.e2p xch.xout.bias ground ground )
set mos = ( $mos xch.xout.xs2n xch.xout.e2n xch.h1 xch.xout.t2n ground )
set mos = ( $mos xch.xout.xm2n xch.xout.t2n xch.xout.bias ground ground )
set mos = ( $mos xch.xout.xk2n xch.xout.e2n xch.xout.bias ground ground )
set mos = ( $mos xch.xout.xs3p xch.xout.e3p xch.h2 xch.xout.t3p ground )
set mos = ( $mos xch.xout.xm3p xch.xout.t3p xch.xout.bias ground ground )
set mos = ( $mos xch.xout.xk3p xch.xout.e3p xch.xout.bias ground ground )
set mos = ( $mos xch.xout.xs3n xch.xout.e3n xch.h2 xch.xout.t3n ground )
set mos = ( $mos xch.xout.xm3n xch.xout.t3n xch.xout.bias ground ground )
set mos = ( $mos xch.xout.xk3n xch.xout.e3n xch.xout.bias ground ground )
set mos = ( $mos xch.xout.xmd xch.ip4 xch.ip4 ground ground )

* worst over every code and both ends of vtune
set npn_worst = -10
set npn_device = none
set npn_setting = none
set mos_worst = -10
set mos_device = none
set mos_setting = none
foreach code 0 1 2 3
  foreach tune 0 1.2
    let code = $code
    alter vsel0 dc = code - 2*floor(code/2)
    alter vsel1 dc = floor(code/2)
    alter vvt dc = $tune
    op
    let code = $code
    let hops = floor(code/2)*2 + (code - 2*floor(code/2))*(1 - floor(code/2))
    let h1ok = ((hops gt 0) and (v(xch.h1) gt 0.8)) or ((hops eq 0) and (v(xch.h1) lt 0.2))
    let h2ok = ((hops gt 1) and (v(xch.h2) gt 0.8)) or ((hops lt 2) and (v(xch.h2) lt 0.2))
    let eok = (v(xch.e1p) gt 0.15) and (v(xch.e1p) lt 0.5) and (v(xch.ip1) gt 0.4) and (v(xch.ip4) gt 0.4) and (v(xch.iref) gt 0.2)
    if h1ok and h2ok and eok
      echo "# code $code vtune $tune operating point ok"
    else
      echo "operating point failed at code $code vtune $tune"
      quit 3
    end

    * collector-emitter voltage of each npn13G2
    let setting_worst = -10
    set setting_device = none
    let count = 1
    while count lt $#npn
      let index = count
      set device = $npn[$&index]
      let index = count + 1
      set collector = $npn[$&index]
      let index = count + 2
      set emitter = $npn[$&index]
      let vce = v($collector) - v($emitter)
      if vce gt setting_worst
        let setting_worst = vce
        set setting_device = $device
      end
      if vce gt $npn_worst
        set npn_worst = $&vce
        set npn_device = $device
        set npn_setting = "code $code vtune $tune"
      end
      let count = count + 3
    end
    echo "# code $code vtune $tune: npn Vce $&setting_worst V at $setting_device"

    * largest voltage between any two terminals of each lv MOS
    * That is the highest terminal voltage minus the lowest.
    let setting_worst = -10
    set setting_device = none
    let count = 1
    while count lt $#mos
      let index = count
      set device = $mos[$&index]
      let high = -10
      let low = 10
      foreach offset 1 2 3 4
        let index = count + $offset
        set node = $mos[$&index]
        let voltage = v($node)
        if voltage gt high
          let high = voltage
        end
        if voltage lt low
          let low = voltage
        end
      end
      let span = high - low
      if span gt setting_worst
        let setting_worst = span
        set setting_device = $device
      end
      if span gt $mos_worst
        set mos_worst = $&span
        set mos_device = $device
        set mos_setting = "code $code vtune $tune"
      end
      let count = count + 5
    end
    echo "# code $code vtune $tune: lv MOS $&setting_worst V at $setting_device"
  end
end

echo "# worst npn13G2 $npn_device at $npn_setting"
echo "# worst lv MOS $mos_device at $mos_setting"
echo "npn_vce_max_v = $npn_worst"
echo "lv_vmax_v = $mos_worst"
.endc
.end
