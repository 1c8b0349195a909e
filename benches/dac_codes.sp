DAC current at the ends and seams

.include spice/dac.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param slot=20n
.csparam vsup={vdd} slot={slot}

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* bias, enabled through a kit buffer
xen VDD VSS VSS VDD VDD en sky130_fd_sc_hd__buf_2
xbias en ibn VDD VSS bias
cibn ibn VSS 10f

* code drivers: each L bit a square wave of 2^k slots with 100 ps edges on a level source,
* each M bit a level source
vl0w dl0 sl0 pulse(0 {vdd} {slot*1-50p} 100p 100p {slot*1-100p} {slot*2})
vl0 sl0 0 0
vl1w dl1 sl1 pulse(0 {vdd} {slot*2-50p} 100p 100p {slot*2-100p} {slot*4})
vl1 sl1 0 0
vl2w dl2 sl2 pulse(0 {vdd} {slot*4-50p} 100p 100p {slot*4-100p} {slot*8})
vl2 sl2 0 0
vl3w dl3 sl3 pulse(0 {vdd} {slot*8-50p} 100p 100p {slot*8-100p} {slot*16})
vl3 sl3 0 0
vl4w dl4 sl4 pulse(0 {vdd} {slot*16-50p} 100p 100p {slot*16-100p} {slot*32})
vl4 sl4 0 0
vl5w dl5 sl5 pulse(0 {vdd} {slot*32-50p} 100p 100p {slot*32-100p} {slot*64})
vl5 sl5 0 0
vm0 dm0 0 0
vm1 dm1 0 0
vm2 dm2 0 0
vm3 dm3 0 0
vm4 dm4 0 0
xbl0 dl0 VSS VSS VDD VDD l0 sky130_fd_sc_hd__buf_2
xbl1 dl1 VSS VSS VDD VDD l1 sky130_fd_sc_hd__buf_2
xbl2 dl2 VSS VSS VDD VDD l2 sky130_fd_sc_hd__buf_2
xbl3 dl3 VSS VSS VDD VDD l3 sky130_fd_sc_hd__buf_2
xbl4 dl4 VSS VSS VDD VDD l4 sky130_fd_sc_hd__buf_2
xbl5 dl5 VSS VSS VDD VDD l5 sky130_fd_sc_hd__buf_2
xbm0 dm0 VSS VSS VDD VDD m0 sky130_fd_sc_hd__buf_2
xbm1 dm1 VSS VSS VDD VDD m1 sky130_fd_sc_hd__buf_2
xbm2 dm2 VSS VSS VDD VDD m2 sky130_fd_sc_hd__buf_2
xbm3 dm3 VSS VSS VDD VDD m3 sky130_fd_sc_hd__buf_2
xbm4 dm4 VSS VSS VDD VDD m4 sky130_fd_sc_hd__buf_2

* DAC into a header-like pmos diode, injection off
xbinj VSS VSS VSS VDD VDD inj sky130_fd_sc_hd__buf_2
xdac ibn m0 m1 m2 m3 m4 l0 l1 l2 l3 l4 l5 inj dacout VDD VSS dac
vsense idac dacout 0
xload idac idac VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=1 mult=8 m=8
cidac idac VSS 10f

* Integrate with gear, because trap rings on the DAC's steering nodes and gives tails of
* several LSB that a damped method does not show.
.option method=gear

.control
set num_threads=1
let per = slot / 2n
let ilsb = vector(64)
let elsb = vector(64)
let ihigh = vector(32)
let ilow = vector(32)
let vhigh = vector(32)

* step L through every value at M = 0, one slot each
tran 2n 1.28u 0 2n
linearize i(vsense)
let isense = i(vsense)
let s = 0
while s lt 64
  let const.ilsb[s] = isense[per * s + per - 1]
  let const.elsb[s] = isense[per * s + per - 3]
  let s = s + 1
end
echo "dac: L stepped at M = 0"

* solve L = 63 and L = 32 at every M
setplot const
let m = 0
while m lt 32
  alter vm0 dc = vsup * (m - 2 * floor(m / 2))
  alter vm1 dc = vsup * (floor(m / 2) - 2 * floor(m / 4))
  alter vm2 dc = vsup * (floor(m / 4) - 2 * floor(m / 8))
  alter vm3 dc = vsup * (floor(m / 8) - 2 * floor(m / 16))
  alter vm4 dc = vsup * floor(m / 16)
  alter vl0 dc = vsup
  alter vl1 dc = vsup
  alter vl2 dc = vsup
  alter vl3 dc = vsup
  alter vl4 dc = vsup
  alter vl5 dc = vsup
  op
  let const.ihigh[m] = i(vsense)
  let const.vhigh[m] = v(idac)
  destroy
  alter vl0 dc = 0
  alter vl1 dc = 0
  alter vl2 dc = 0
  alter vl3 dc = 0
  alter vl4 dc = 0
  op
  let const.ilow[m] = i(vsense)
  destroy
  let m = m + 1
end
setplot const
echo "dac: seam codes solved at every M"

* scale from the end points
let izero = ilsb[0]
let ione = ilsb[1]
let ifull = ihigh[31]
let imid = ilow[16]
let lsb = (ifull - izero) / 1055
let settle = vecmax(abs(ilsb - elsb)) / lsb

* check every LSB step and every seam step, M, 63 to M + 1, 32
let steps = (ilsb[1, 63] - ilsb[0, 62]) / lsb
let seams = (ilow[1, 31] - ihigh[0, 30]) / lsb
let stepmin = vecmin(steps)
let stepmax = vecmax(steps)
let seam = vecmax(abs(seams - 1))
if vecmin(seams) lt stepmin
  let stepmin = vecmin(seams)
end

* report in uA, LSB and volts once every slot has settled
let lsbseam = (ilsb[32] - ilsb[31]) / lsb - 1
let vzero = vhigh[0]
let vfull = vhigh[31]
let izero = izero * 1e6
let ione = ione * 1e6
let imid = imid * 1e6
let ifull = ifull * 1e6
let lsbna = lsb * 1e9
if (izero gt 0) & (lsbna gt 0) & (settle lt 0.05)
  echo "i_zero_ua = $&izero"
  echo "i_one_ua = $&ione"
  echo "i_mid_ua = $&imid"
  echo "i_full_ua = $&ifull"
  echo "lsb_na = $&lsbna"
  echo "lsb_seam_err_lsb = $&lsbseam"
  echo "seam_err_lsb = $&seam"
  echo "step_min_lsb = $&stepmin"
  echo "step_max_lsb = $&stepmax"
  echo "settle_lsb = $&settle"
  echo "v_idac_m0_l63 = $&vzero"
  echo "v_idac_full = $&vfull"
else
  echo "dac: no figures, a slot did not settle or the scale is wrong"
end
.endc
.end
