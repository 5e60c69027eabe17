* Gasket-Steer whole DAC (@top@) at 200 MS/s: function, full scale, stage swing, power, cascode and load triode margins, gain drift
vsupply avdd 0 {vdd}
iref avdd iref 40u

@fixture@

* clock, rising 50% point at 0.2 ns past each 5 ns boundary
vclk clk 0 pulse(0 {vdd} 0.15n 100p 100p 2.4n 5n)

@stimulus@

.control
save v(avdd) vsupply#branch v(outp) v(outn)
@saves@
foreach k @masters@
  save @m.xdut.xreg.xmaster{$k}.xloadq.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xreg.xmaster{$k}.xloadqb.msky130_fd_pr__pfet_01v8[vth]
end
foreach k @lines@
  save @m.xdut.xdec.xline{$k}.xloadq.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xdec.xline{$k}.xloadqb.msky130_fd_pr__pfet_01v8[vth]
  save @m.xdut.xdec.xbuffer{$k}.xloady.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xdec.xbuffer{$k}.xloadyb.msky130_fd_pr__pfet_01v8[vth]
end
@cascode_saves@
tran 5n @stop@ 0 50p

* per-segment cascode margin over the whole run
let margin = 10
@cascode_margins@
foreach k @segments@
  meas tran mseg min m$k from=5n to=@stop@
  if mseg < margin
    let margin = mseg
  end
end

meas tran isupply avg i(vsupply) from=5n to=@last@
let power = -isupply * v(avdd)[0] * 1e3
echo "power_mw = $&power"
echo "cascode_margin_v = $&margin"

* settled samples of every waveform at multiples of 5 ns, 0.2 ns before each rising edge
* linearize warns on every scalar, so the figures already printed are dropped first
unlet power isupply mseg margin
let idiff = (v(outn) - v(outp)) / 50
linearize
@codes@
let count = length(codes)
@record@

* endpoints from the last zero and full-scale codes, after the run's activity
let zero = idiff[count - 1]
let full = idiff[count]
let lsb = (full - zero) / @full_code@
let errors = 0
* endpoints that do not span the range count every code as missed
if lsb < @lsb_floor@
  echo "code check: endpoints span only $&lsb A a code"
  let lsb = 1
  let zero = 1
end
let j = 0
while j < count
  let error = (idiff[j + 1] - zero) / lsb - codes[j]
  if abs(error) > 0.5
    let errors = errors + 1
    let code = codes[j]
    echo "miss: code $&code read $&error LSB off"
  end
  let j = j + 1
end
echo "code_errors = $&errors"

let full_scale = full * 1e3
echo "full_scale_ma = $&full_scale"

* full-scale code at 5 ns against the last one
let drift = abs(full - idiff[1]) / lsb
echo "gain_drift_lsb = $&drift"
@rotation@

* buffer swing at the switch gates
let buffer_swing_min = 10
let buffer_swing_max = 0
foreach net @sel_nets@
  let settled = v($net)[1,count]
  let swing = vecmax(settled) - vecmin(settled)
  echo "swing_v = $&swing"
  if swing < buffer_swing_min
    let buffer_swing_min = swing
  end
  if swing > buffer_swing_max
    let buffer_swing_max = swing
  end
end

* master latch swing
let master_swing_min = 10
let master_swing_max = 0
foreach net @master_nets@
  let settled = v($net)[1,count]
  let swing = vecmax(settled) - vecmin(settled)
  if swing < master_swing_min
    let master_swing_min = swing
  end
  if swing > master_swing_max
    let master_swing_max = swing
  end
end

* clocked gate swing
let gate_swing_min = 10
let gate_swing_max = 0
foreach net @line_nets@
  let settled = v($net)[1,count]
  let swing = vecmax(settled) - vecmin(settled)
  if swing < gate_swing_min
    let gate_swing_min = swing
  end
  if swing > gate_swing_max
    let gate_swing_max = swing
  end
end

echo "master_swing_min_v = $&master_swing_min"
echo "master_swing_max_v = $&master_swing_max"
echo "gate_swing_min_v = $&gate_swing_min"
echo "gate_swing_max_v = $&gate_swing_max"
echo "buffer_swing_min_v = $&buffer_swing_min"
echo "buffer_swing_max_v = $&buffer_swing_max"
echo "stage_swing_v = $&master_swing_min"
echo "stage_swing_v = $&master_swing_max"
echo "stage_swing_v = $&gate_swing_min"
echo "stage_swing_v = $&gate_swing_max"
echo "stage_swing_v = $&buffer_swing_min"
echo "stage_swing_v = $&buffer_swing_max"

* Triode margin |Vgs| - |Vth| - |Vds| of each load at the settled samples. The least
* falls in the load's low state, where it carries the tail current.
let headroom = v(avdd) - v(xdut.vload)

* master latch loads
foreach k @masters@
  let master_q{$k} = headroom - abs(@m.xdut.xreg.xmaster{$k}.xloadq.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.q{$k}))
  let master_qb{$k} = headroom - abs(@m.xdut.xreg.xmaster{$k}.xloadqb.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.qb{$k}))
end
let master_triode = 10
foreach k @masters@
  foreach load master_q{$k} master_qb{$k}
    let low = vecmin({$load}[1,count])
    if low < master_triode
      let master_triode = low
    end
  end
end

* clocked gate loads
foreach k @plain_lines@
  let gate_q{$k} = headroom - abs(@m.xdut.xdec.xline{$k}.xloadq.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.xdec.line{$k}))
  let gate_qb{$k} = headroom - abs(@m.xdut.xdec.xline{$k}.xloadqb.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.xdec.lineb{$k}))
end
* the AND gates are wired inverted, with lineb on their q side
foreach k @and_lines@
  let gate_q{$k} = headroom - abs(@m.xdut.xdec.xline{$k}.xloadq.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.xdec.lineb{$k}))
  let gate_qb{$k} = headroom - abs(@m.xdut.xdec.xline{$k}.xloadqb.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.xdec.line{$k}))
end
let gate_triode = 10
foreach k @lines@
  foreach load gate_q{$k} gate_qb{$k}
    let low = vecmin({$load}[1,count])
    if low < gate_triode
      let gate_triode = low
    end
  end
end

* buffer loads
foreach k @lines@
  let buffer_y{$k} = headroom - abs(@m.xdut.xdec.xbuffer{$k}.xloady.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.sel_p{$k}))
  let buffer_yb{$k} = headroom - abs(@m.xdut.xdec.xbuffer{$k}.xloadyb.msky130_fd_pr__pfet_01v8[vth]) - (v(avdd) - v(xdut.sel_n{$k}))
end
let buffer_triode = 10
foreach k @lines@
  foreach load buffer_y{$k} buffer_yb{$k}
    let low = vecmin({$load}[1,count])
    if low < buffer_triode
      let buffer_triode = low
    end
  end
end

echo "master_triode_margin_v = $&master_triode"
echo "gate_triode_margin_v = $&gate_triode"
echo "buffer_triode_margin_v = $&buffer_triode"
echo "stage_triode_margin_v = $&master_triode"
echo "stage_triode_margin_v = $&gate_triode"
echo "stage_triode_margin_v = $&buffer_triode"
.endc
.end
