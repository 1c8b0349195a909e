DAC output compliance at full scale

.include spice/dac.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam vsup={vdd}

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* bias and full code, driven through kit buffers
xen VDD VSS VSS VDD VDD en sky130_fd_sc_hd__buf_2
xhi VDD VSS VSS VDD VDD hi sky130_fd_sc_hd__buf_2
xbias en ibn VDD VSS bias
cibn ibn VSS 10f

* full scale into a header-like pmos diode
xdac ibn hi hi hi hi hi hi hi hi hi hi hi lo dacout VDD VSS dac
vsense idac dacout 0
xload idac idac VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=1 mult=8 m=8

* full scale into a swept source
xswept ibn hi hi hi hi hi hi hi hi hi hi hi lo out VDD VSS dac
vout out 0 0.9

.control
set num_threads=1

* sweep the output
dc vout 0 1.8 0.005
let iout = -i(vout)
let vfull = v(idac)[0]
let iload = i(vsense)[0]
echo "dac: output swept"

* extrapolate the output conductance from 50 mV either side of the diode's voltage
let near = (v(out) ge vfull - 0.0025) & (v(out) lt vfull + 0.0025)
let above = (v(out) ge vfull + 0.0475) & (v(out) lt vfull + 0.0525)
let below = (v(out) ge vfull - 0.0525) & (v(out) lt vfull - 0.0475)
let iref = vecmax(iout * near)
let slope = (vecmax(iout * above) - vecmax(iout * below)) / 0.1
let rel = iout / (iref + slope * (v(out) - vfull))
let vlow = vecmax(v(out) * (rel lt 0.99) * (v(out) lt vfull))
let compliance = vlow + 0.005
let ratio = iref / iload

* report once the two copies agree
if (iref gt 0) & (abs(ratio - 1) lt 0.01) & (vlow gt 0)
  echo "v_idac_full = $&vfull"
  echo "compliance_v = $&compliance"
  let rout = 1e-6 / slope
  echo "rout_mohm = $&rout"
else
  echo "dac: no compliance figure, the reference current was not found"
end
.endc
.end
