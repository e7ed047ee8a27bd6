* powerup: channel state after power-up in one supply order
* supply_order 1: VCC first, 2: logic supply first, 3: logic supply off.
* Row powerup_state sets it for each run (at = {supply_order = [1, 2, 3]}),
* so the three orders run side by side; the deck has no default.

* ramp timing
.param t_release=2.7u
.include ip/ttd_channel.sp

* supplies, ramps set for the run below
Vcc vcc 0 pwl(0 0 0.1u 0 1.1u {vdd})
Vlog vdd_logic 0 pwl(0 0 1.2u 0 2.2u {vdd_logic})

* the supply order, read by the control section
Vorder order 0 dc {supply_order}

* control inputs through 100 ohm from drivers on vdd_logic, code 3
* State 3 has cell 1 thru, cell 2 split and cell 3 out. Reset is held
* until 0.5 us after the later supply is up, and the latch is transparent
* throughout.
Vrelease release 0 pwl(0 0 {t_release} 0 {t_release + 100p} 1)
Brst rsts 0 V=v(vdd_logic) * v(release)
Rc0 vdd_logic coarse0 100
Rc1 vdd_logic coarse1 100
Rc2 0 coarse2 100
Rup vdd_logic upd 100
Rrst rsts rst_n 100
Vvt vts 0 0.6
Rvt vts vtune 100

* 100 ohm differential ports, load centre-tapped to an AC ground, no drive
Vsp sp 0 0
Vsn sn 0 0
Rsp sp inp 50
Rsn sn inn 50
Rlp outp lmid 50
Rln outn lmid 50
Clmid lmid 0 100p

Xch vcc vdd_logic 0 inp inn outp outn vtune coarse0 coarse1 coarse2 upd rst_n ttd_channel

.control
set num_threads=1

* KLU with the pivot threshold of the other channel benches: an extracted
* run at ff_hot took 22 s with it and over 20 minutes on the sparse solver.
option klu
option pivrel=5e-3

* The states need no fine accuracy, and the extracted cells make every
* step slow. The largest step is 5 ns: with 20 ns the run at ff_hot with
* the logic supply first stopped on a time step of 2.5e-20 s at 1.83 us,
* on the thru HBT of cell 1 as VCC ramped.
option reltol=1e-3
save vcc vdd_logic xch.thru1 xch.split1 xch.thru2 xch.split2 xch.en2 xch.en3
save xch.gm1 xch.gm2 xch.gm3 xch.gm4
save xch.xcell1.gmain xch.xcell1.ctp xch.xcell1.ctn
save xch.xcell2.gmain xch.xcell2.ctp xch.xcell2.ctn
save xch.xcell3.gmain xch.xcell3.ctp xch.xcell3.ctn
shell rm -f powerup.raw

* The run starts from a dead channel (uic). The ramps are set by alter on
* the PWL sources, because alterparam with reset, and ramps written as
* behavioural sources, left the transient crawling at picosecond steps as
* soon as VCC began to rise; ramps written with parameter expressions
* stopped at 1.01 us at ff_cold.
let index = floor(@vorder[dc] + 0.5)
if (index lt 1) or (index gt 3)
  echo "powerup: supply_order must be 1, 2 or 3"
  quit 3
end
let vcc_ramp = @vcc[pwl]
let logic_ramp = @vlog[pwl]
let vcc_top = vcc_ramp[5]
let logic_top = logic_ramp[5]
set vcc_starts = ( 0.1u 1.2u 0.1u )
set vcc_ends = ( 1.1u 2.2u 1.1u )
set logic_starts = ( 1.2u 0.1u 1.2u )
set logic_ends = ( 2.2u 1.1u 2.2u )
set logic_on = ( 1 1 0 )
let logic_level = logic_top * $logic_on[$&index]
alter @vcc[pwl] = [ 0 0 $vcc_starts[$&index] 0 $vcc_ends[$&index] $&vcc_top ]
alter @vlog[pwl] = [ 0 0 $logic_starts[$&index] 0 $logic_ends[$&index] $&logic_level ]
tran 10n 4u 0 5n uic
let last = time[length(time) - 1]
if last lt 3.99u
  echo "powerup: run stopped at $&last s"
  quit 3
end
write powerup.raw
.endc
.end
