DCDL delay against code at fixed VRD

.include spice/dcdl.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies; the line has its own VDD so its power can be read
vdd VDD 0 {vdd}
vline VLINE 0 {vdd}
vrd VRD 0 1.25

* one E1 pulse of 0.6 ns through a kit clock buffer
ve1 E1S 0 pwl(0 0 1n 0 1.1n {vdd} 1.6n {vdd} 1.7n 0)
xe1 E1S 0 0 VDD VDD E1 sky130_fd_sc_hd__clkbuf_2

* static codes through kit buffers
vc0 C0S 0 0
vc1 C1S 0 0
vc2 C2S 0 0
vc3 C3S 0 0
vc4 C4S 0 0
vf0 F0S 0 0
vf1 F1S 0 0
vf2 F2S 0 0
vf3 F3S 0 0
vf4 F4S 0 0
xc0 C0S 0 0 VDD VDD DC0 sky130_fd_sc_hd__buf_2
xc1 C1S 0 0 VDD VDD DC1 sky130_fd_sc_hd__buf_2
xc2 C2S 0 0 VDD VDD DC2 sky130_fd_sc_hd__buf_2
xc3 C3S 0 0 VDD VDD DC3 sky130_fd_sc_hd__buf_2
xc4 C4S 0 0 VDD VDD DC4 sky130_fd_sc_hd__buf_2
xf0 F0S 0 0 VDD VDD DF0 sky130_fd_sc_hd__buf_2
xf1 F1S 0 0 VDD VDD DF1 sky130_fd_sc_hd__buf_2
xf2 F2S 0 0 VDD VDD DF2 sky130_fd_sc_hd__buf_2
xf3 F3S 0 0 VDD VDD DF3 sky130_fd_sc_hd__buf_2
xf4 F4S 0 0 VDD VDD DF4 sky130_fd_sc_hd__buf_2

* line, loaded by the wire and the BBPD clock input
xdut E1 DC0 DC1 DC2 DC3 DC4 DF0 DF1 DF2 DF3 DF4 VRD OUT VLINE 0 dcdl
ce1 E1 0 10f
cout OUT 0 20f

.save v(vdd) v(e1) v(out) i(vrd) i(vline)
.options method=trap klu
.control
set num_threads=1
op
let level = v(vdd)
set high = $&level
let level = level / 2
set half = $&level

foreach millivolts 1100 1250 1400
  let supply = $millivolts / 1000
  set volts = $&supply
  alter vrd dc = $volts
  echo "dcdl_table: VRD $millivolts mV"

  * sweep the coarse code at both fine ends
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    foreach fine 0 31
      foreach bit 0 1 2 3 4
        let c = (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))) * $high
        let f = (floor($fine / 2^$bit) - 2 * floor($fine / 2^($bit + 1))) * $high
        alter vc{$bit} dc = $&c
        alter vf{$bit} dc = $&f
      end
      tran 2p 8n
      let delay = 0
      meas tran delay trig v(e1) val=$half rise=1 targ v(out) val=$half rise=1
      if delay > 0
        let ps = delay * 1e12
        echo "d_{$millivolts}_dc{$code}_df{$fine}_ps = $&ps"
      end
    end
  end

  * power over one reference cycle with one pulse, all codes at maximum
  tran 2p 11n
  let rd = 0
  let dd = 0
  meas tran rd avg i(vrd) from=1n to=11n
  meas tran dd avg i(vline) from=1n to=11n
  let mw = -(rd * $volts + dd * $high) * 1e3
  if mw > 0
    echo "power_{$millivolts}_mw = $&mw"
  end
end
.endc
.end
