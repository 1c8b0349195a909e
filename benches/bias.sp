Bias start-up into the DAC at mid code

.include spice/dac.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tfast=10n tslow=10u ten=1u
.csparam tfast={tfast} tslow={tslow} ten={ten} vsup={vdd}

* supplies: fast ramp, slow ramp, steady for the enable case
vfast vf 0 pwl(0 0 {tfast} {vdd})
vslow vs 0 pwl(0 0 {tslow} {vdd})
vsteady ve 0 {vdd}
vbias vb 0 {vdd}

* enable rising at ten through a kit buffer
ven ens 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})

.subckt case EN IBN IDAC IDACIN VDD VB VSS
xbias EN IBN VB VSS bias
xdac IBN lo lo lo lo hi lo lo lo lo lo hi lo IDACIN VDD VSS dac

* code drivers, mid code M=16 L=32
xhi VDD VSS VSS VDD VDD hi sky130_fd_sc_hd__buf_2
xlo VSS VSS VSS VDD VDD lo sky130_fd_sc_hd__buf_2

* header-like pmos diode
xload IDAC IDAC VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=1 mult=8 m=8
cibn IBN VSS 10f
cidac IDAC VSS 10f
.ends case

* fast and slow ramp, enable buffered from the ramping supply
xenf vf 0 0 vf vf enf sky130_fd_sc_hd__buf_2
xfast enf ibnf idacf dacf vf vf 0 case
vsensef idacf dacf 0
xens vs 0 0 vs vs ens2 sky130_fd_sc_hd__buf_2
xslow ens2 ibns idacs dacs vs vs 0 case
vsenses idacs dacs 0

* enable case, bias on its own supply for its power
xene ens 0 0 ve ve en sky130_fd_sc_hd__buf_2
xen en ibne idace dace ve vb 0 case
vsensee idace dace 0

* Integrate with gear, because trap rings on the DAC's steering nodes and gives tails of
* several LSB that a damped method does not show.
.option method=gear

.control
set num_threads=1
tran 2n 13u 0 5n

* final currents from the last microsecond
let ifast = i(vsensef)
let islow = i(vsenses)
let ien = i(vsensee)
meas tran fend avg i(vsensef) from=12u to=13u
meas tran send avg i(vsenses) from=12u to=13u
meas tran eend avg i(vsensee) from=12u to=13u
meas tran fearly avg i(vsensef) from=11u to=11.2u
meas tran searly avg i(vsenses) from=11u to=11.2u
meas tran eearly avg i(vsensee) from=11u to=11.2u
meas tran ibias avg i(vbias) from=12u to=13u
meas tran ioff avg i(vbias) from=0.5u to=0.9u
let enmid = vsup / 2
let ten50 = -1
meas tran ten50 when v(en)=enmid rise=1

* find the last exit from the 5 % band
let fdev = abs(ifast/fend - 1)
let sdev = abs(islow/send - 1)
let edev = abs(ien/eend - 1)
let tf = vecmax(time * (fdev gt 0.05))
let ts = vecmax(time * (sdev gt 0.05))
let te = vecmax(time * (edev gt 0.05))

* check each case settled and report
let ok = 1
if ten50 lt 0
  echo "bias: enable never rose"
  let ok = 0
end
if abs(fearly/fend - 1) gt 0.005 | abs(searly/send - 1) gt 0.005 | abs(eearly/eend - 1) gt 0.005
  echo "bias: a case is still moving at the end of the run"
  let ok = 0
end
if ok gt 0
  let sfast = (tf - tfast) * 1e9
  let sslow = (ts - tslow) * 1e9
  let sen = (te - ten50) * 1e9
  if sfast lt 0
    let sfast = 0
  end
  if sslow lt 0
    let sslow = 0
  end
  let worst = sfast
  if sslow gt worst
    let worst = sslow
  end
  if sen gt worst
    let worst = sen
  end
  let power = -ibias * vsup * 1e6
  let poweroff = -ioff * vsup * 1e9
  let imid = eend * 1e6
  echo "start_fast_ns = $&sfast"
  echo "start_slow_ns = $&sslow"
  echo "start_en_ns = $&sen"
  echo "start_ns = $&worst"
  echo "power_uw = $&power"
  echo "off_nw = $&poweroff"
  echo "i_mid_ua = $&imid"
end
.endc
.end
