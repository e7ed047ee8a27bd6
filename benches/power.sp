* power: supply power at code 2 and vtune 1.2 V, ports terminated
.include ip/ttd_channel.sp

* supplies
Vcc vcc 0 {vdd}
Vlog vdd_logic 0 {vdd_logic}

* control inputs through 100 ohm, code 2
Vsel0 sel0 0 0
Vsel1 sel1 0 1
Ec0 c0s 0 sel0 0 {vdd_logic}
Ec1 c1s 0 sel1 0 {vdd_logic}
Rc0 c0s coarse0 100
Rc1 c1s coarse1 100
Rup vdd_logic upd 100
Rrst vdd_logic rst_n 100
Vvt vts 0 1.2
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

* operating point
op
let eok = (v(xch.e1p) gt 0.15) and (v(xch.e1p) lt 0.5) and (v(xch.ip1) gt 0.4) and (v(xch.ip4) gt 0.4) and (v(xch.iref) gt 0.2)
if (v(xch.h1) gt 0.8) and (v(xch.h2) gt 0.8) and eok
  echo "# operating point ok"
else
  echo "operating point failed"
  quit 3
end

* supply power over the last half
tran 0.1n 100n
let last = time[length(time)-1]
if last lt 99.9n
  echo "transient stopped at $&last s"
  quit 3
end
let pcc = -v(vcc)*i(vcc)
let plog = -v(vdd_logic)*i(vlog)
let icc = -i(vcc)
let ilog = -i(vlog)

* A failed meas keeps the value it had, so each starts from a sentinel.
let pcc_avg = -1e9
let plog_avg = -1e9
let icc_avg = -1e9
let ilog_avg = -1e9
meas tran pcc_avg avg pcc from=50n to=100n
meas tran plog_avg avg plog from=50n to=100n
meas tran icc_avg avg icc from=50n to=100n
meas tran ilog_avg avg ilog from=50n to=100n
if (pcc_avg gt -1e8) and (plog_avg gt -1e8) and (icc_avg gt -1e8) and (ilog_avg gt -1e8)
  let power_mw = 1e3*(pcc_avg + plog_avg)
  let vcc_ma = 1e3*icc_avg
  let logic_ua = 1e6*ilog_avg
  echo "power_mw = $&power_mw"
  echo "vcc_ma = $&vcc_ma"
  echo "logic_ua = $&logic_ua"
else
  echo "a supply measure failed"
  quit 3
end
.endc
.end
