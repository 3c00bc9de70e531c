culspike integrator loop gain, Tian double injection at the amplifier output
* the loop is broken between integrator_amp's output (xo) and the threshold
* net (x). two copies of the loop sit side by side, one with the voltage
* injection and one with the current injection, so both answers come from one
* ac run. a phase is held by dc levels; the leak ota closes the loop at dc
.param p1=1 p2=0

vsup vdd 0 {vdd}
vrefs vrefs 0 0.5
vus us 0 0.9
vph1 ph1 0 {p1*vdd}
vph2 ph2 0 {p2*vdd}

* copy v: voltage injection
rrefv vrefs vrefv 1k
.param ibias_pin=50n
ibv ibiasv 0 {ibias_pin}
cbv ibiasv 0 1p
ruv us uv 10k
xbiasv ibiasv nbcv pbcv nbiv pbiv nbov nbpv vdd 0 bias_tree
xintv vrefv vgv xov pbiv ph2 vdd 0 integrator_amp
xcapv av bv xv vgv cap_array
xswv av bv vgv vrefv ph1 ph1 ph2 ph2 vdd 0 packet_switches
xotav xv uv vgv nbov vdd 0 leak_ota
xcmpv uv xv trigv pbcv nbcv vdd 0 comparator
ctrigv trigv 0 10f
viv xv xov dc 0 ac 1

* copy i: current injection
rrefi vrefs vrefi 1k
ibi ibiasi 0 {ibias_pin}
cbi ibiasi 0 1p
rui us ui 10k
xbiasi ibiasi nbci pbci nbii pbii nboi nbpi vdd 0 bias_tree
xinti vrefi vgi xoi pbii ph2 vdd 0 integrator_amp
xcapi ai bi xi vgi cap_array
xswi ai bi vgi vrefi ph1 ph1 ph2 ph2 vdd 0 packet_switches
xotai xi ui vgi nboi vdd 0 leak_ota
xcmpi ui xi trigi pbci nbci vdd 0 comparator
ctrigi trigi 0 10f
vii xi xoi dc 0 ac 0
iii 0 xoi dc 0 ac 1

.control
set num_threads=1
save v(xov) v(xv) v(vgv) i(vii)
foreach k 0 1
  set phase = hold
  if $k = 1
    set phase = packet
    alterparam p1=0
    alterparam p2=1
    reset
  end
  op
  let vgop = v(vgv)
  echo "vg_op_v_$phase = $&vgop"
  set vgop_v = "$&vgop"
  ac dec 20 0.1 100meg
  let tv = -v(xov)/v(xv)
  let ti = (1 + i(vii))/(-i(vii))
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac fcross when tdb=0 fall=1
  meas ac phcross find tph when tdb=0 fall=1
  let pm = 180 + phcross
  let fck = fcross/1000
  echo "fc_khz_$phase = $&fck"
  echo "pm_deg_$phase = $&pm"
  set pm_$phase = "$&pm"
  let vgchk = $vgop_v
  if abs(vgchk - 0.5) > 0.02
    set pm_$phase = "-999"
    echo "operating point off: vg $&vgop V"
  end
end
let pmh = $pm_hold
let pmp = $pm_packet
let pmw = pmh
if pmp < pmh
  let pmw = pmp
end
if pmw > -999
  echo "pm_deg = $&pmw"
end
.endc
.end
