Select pulse against the injected edge, ring at its highest and lowest frequency

.include spice/dac.spice
.include spice/ring.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tref=10n tfirst=30n
.csparam vsup={vdd} tref={tref} tfirst={tfirst}

* supplies
vdd vdd 0 {vdd}

* REF: 100 MHz, 100 ps edges, through a kit clock buffer; held low while the ring settles
vrefsrc refsrc 0 pulse(0 {vdd} {tfirst} 100p 100p {tref/2-100p} {tref})
xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2

* enable rises at 1 ns so the ring starts from standby
vensrc ensrc 0 pwl(0 0 1n 0 1.1n {vdd})
xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* code and band sources through kit buffers; the first case is band 7 at full code
vcode codesrc 0 {vdd}
vband bandsrc 0 {vdd}
xcode codesrc 0 0 vdd vdd code sky130_fd_sc_hd__buf_2
xband bandsrc 0 0 vdd vdd band sky130_fd_sc_hd__buf_2
xhi vdd 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2

* bias, DAC, header
xbias hi ibn vdd 0 bias
xdac ibn code code code code code code code code code code code hi idac vdd 0 dac
xheader idac en vr vrd vrr vrt vdd 0 header

* select pulse and ring
xsel ref rx sel selb vdd 0 selpulse
xring vr vrr vrt ref sel selb band band band p0 p1 p2 p3 p4 p5 p6 p7 rx seld vdd 0 ring

* wire between blocks
cibn ibn 0 10f
cidac idac 0 10f
cvr vr 0 10f
cvrd vrd 0 10f

* phase buffer estimate on every tap: 20 fF wire and 5 fF gate
cp0 p0 0 25f
cp1 p1 0 25f
cp2 p2 0 25f
cp3 p3 0 25f
cp4 p4 0 25f
cp5 p5 0 25f
cp6 p6 0 25f
cp7 p7 0 25f

.options method=trap klu
.control
set num_threads=1
let halfsup = vsup / 2
let open_worst = 1
let pass_worst = 1
let close_worst = 1
let cases = 0

* case 1: band 7 at full code, case 2: band 0 at code zero
foreach case 1 2
  if $case = 2
    alter vcode dc = 0
    alter vband dc = 0
  end
  tran 10p 36n 0 10p

  * free-running period and VR before the first REF edge
  meas tran vr_avg avg v(vr) from=20n to=29n
  let half = vr_avg / 2
  let high = 0.9 * vr_avg
  meas tran t_a when v(p0)=half rise=1 from=20n
  meas tran t_b when v(p0)=half rise=3 from=20n

  * events around the REF edge at tfirst
  meas tran t_open when v(sel)=halfsup rise=1 from=29.5n
  meas tran t_edge when v(xring.ryb)=half rise=1 from=29.5n
  meas tran t_done when v(xring.ryb)=high rise=1 from=29.5n
  meas tran t_close when v(sel)=halfsup fall=1 from=29.5n

  if t_b > t_a
    let period = (t_b - t_a) / 2
    let open_ps = (t_edge - t_open) * 1e12
    let pass_ps = (t_close - t_done) * 1e12
    let close_ps = (t_edge + period / 2 - t_close) * 1e12
    let f_mhz = 1e-6 / period
    echo "case $case: ring $&f_mhz MHz, open $&open_ps ps, pass $&pass_ps ps, close $&close_ps ps"
    if cases = 0 | open_ps < open_worst
      let open_worst = open_ps
    end
    if cases = 0 | pass_ps < pass_worst
      let pass_worst = pass_ps
    end
    if cases = 0 | close_ps < close_worst
      let close_worst = close_ps
    end
    let cases = cases + 1
  end
end

if cases = 2
  echo "open_ps = $&open_worst"
  echo "pass_ps = $&pass_worst"
  echo "close_ps = $&close_worst"
end
.endc
.end
