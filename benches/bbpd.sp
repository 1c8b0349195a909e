BBPD resolution at 1 ps

.include spice/bbpd.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param lead=0 first=-300p
.param tck1=1n tck2=11n

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* clock pulses of 0.6 ns, one a slot
vck CKS 0 pwl(0 0 {tck1} 0 {tck1+100p} {vdd} {tck1+600p} {vdd} {tck1+700p} 0
+ {tck2} 0 {tck2+100p} {vdd} {tck2+600p} {vdd} {tck2+700p} 0)

* data pulses of 1 ns, leading the clock by first, then by lead
vd DS 0 pwl(0 0 {tck1-first} 0 {tck1-first+100p} {vdd} {tck1-first+1n} {vdd} {tck1-first+1.1n} 0
+ {tck2-lead} 0 {tck2-lead+100p} {vdd} {tck2-lead+1n} {vdd} {tck2-lead+1.1n} 0)

* input drivers
xbufck CKS VSS VSS VDD VDD CK sky130_fd_sc_hd__buf_2
xbufd DS VSS VSS VDD VDD D sky130_fd_sc_hd__buf_2

xdut D CK Q QB VDD VSS bbpd

* loads: the extractor's capture flop on Q, a flip-flop input on QB
xloadq VSS Q VSS VSS VDD VDD QL sky130_fd_sc_hd__dfxtp_1
xloadqb QB VSS VSS VDD VDD QBL sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* A 1 ps step limit can leave a time point a rounding error short of a PWL corner, and
* the run stops with a timestep too small, so every run here steps at most 0.8 ps.

* check both ends of the search
foreach end -100e-12 100e-12
  alterparam lead = $end
  reset
  tran 0.8p 13n
  let vmid = v(vdd)[0]/2
  meas tran qend find v(q) at=12.9n
  if $end < 0
    if qend > vmid
      echo "bbpd: D 100 ps last read as first"
      quit 1
    end
  else
    if qend < vmid
      echo "bbpd: D 100 ps first read as last"
      quit 1
    end
  end
  destroy all
end

* bisect for the D-to-CK time at which the decision flips
set slow = -100e-12
set fast = 100e-12
while $fast - $slow > 20e-15
  let mid = ($slow + $fast)/2
  alterparam lead = $&mid
  reset
  tran 0.8p 13n
  let vmid = v(vdd)[0]/2
  meas tran qend find v(q) at=12.9n
  if qend > vmid
    set fast = $&mid
  else
    set slow = $&mid
  end
  destroy all
end
let flip = ($slow + $fast)/2
set flip = $&flip
echo "bbpd: decision flips at a source lead of $flip s"

* measure the offset at the detector pins
alterparam lead = $fast
reset
tran 0.8p 13n
let vmid = v(vdd)[0]/2
meas tran tdata when v(d)=vmid rise=1 td=10n
meas tran tclock when v(ck)=vmid rise=1 td=10n
let offset = (tclock - tdata)*1e12
set offset_ps = $&offset
destroy all

* resolve 1 ps either side of the flip, latch preset to the other decision
set resolve = 0
foreach side 1 -1
  let test = $flip + $side*1e-12
  let preset = -300e-12*$side
  alterparam lead = $&test
  alterparam first = $&preset
  reset
  tran 0.8p 13n
  let vmid = v(vdd)[0]/2
  meas tran qbefore find v(q) at=10.9n
  meas tran qafter find v(q) at=12.9n
  let before = qbefore gt vmid
  let after = qafter gt vmid
  let want = $side gt 0
  if before = want
    echo "bbpd: latch not preset against lead $side ps"
    quit 1
  end
  if after <> want
    echo "bbpd: lead $side ps read wrong"
    quit 1
  end
  meas tran tclock when v(ck)=vmid rise=1 td=10n
  if want
    meas tran tout when v(q)=vmid rise=1 td=10n
  else
    meas tran tout when v(q)=vmid fall=1 td=10n
  end
  let delay = tout - tclock

  * check that Q stays at the decision to the end of the slot
  let settled = tout + 20e-12
  meas tran qlow min v(q) from=$&settled to=12.9n
  meas tran qhigh max v(q) from=$&settled to=12.9n
  if want
    if qlow < vmid
      echo "bbpd: Q falls back after lead $side ps"
      quit 1
    end
  else
    if qhigh > vmid
      echo "bbpd: Q rises back after lead $side ps"
      quit 1
    end
  end
  echo "bbpd: lead $side ps past the flip resolves in $&delay s"
  if delay > $resolve
    set resolve = $&delay
  end
  destroy all
end

let resolve_ns = $resolve*1e9
echo "offset_ps = $offset_ps"
echo "resolve_ns = $&resolve_ns"
.endc

.end
