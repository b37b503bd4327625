coiboot tracking after full-scale steps

.option num_threads=1
.include spice/coiboot_analog.spice
.include spice/coiboot.spice
.include benches/lib/converter.spice
.model coiboot_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/coiboot_sar.vvp"]
.csparam half={0.5*vdd}

* INPUT
* Steps as each track starts: 0.05 V, up to 1.45 V, down to 0.05 V.
vvin vin_source 0 pwl(0 0.05 1.2085u 0.05 1.2095u 1.45 2.2085u 1.45 2.2095u 0.05)
rvin vin_source vin 50

.save v(vin_source) v(vcm_source) v(xdut.xanalog.trk_e) v(xdut.xanalog.top)
+ v(xdut.xanalog.b9) v(xdut.xanalog.b8) v(xdut.xanalog.b7) v(xdut.xanalog.b6) v(xdut.xanalog.b5) v(xdut.xanalog.b4)
+ v(xdut.xanalog.b3) v(xdut.xanalog.b2) v(xdut.xanalog.b1) v(xdut.xanalog.b0) v(xdut.xanalog.bd)
.tran 1n 2.6u

.control
run
* Both are read at their sources, so the drops across 50 ohm and 1 kohm count.
let top_offset = v(xdut.xanalog.top) - v(vcm_source)
foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
  let finger_$plate = v(xdut.xanalog.$plate) - v(vin_source)
end
let top_worst = 0
let finger_worst = 0
let missed = 0
let step = 2
while step <= 3
  * Settling is read 1 ns ahead of the sampling edge, whose own feedthrough and
  * injection are a fixed offset that the dc8 bench carries.
  let edge = -1
  meas tran edge when v(xdut.xanalog.trk_e)=$&half fall=$&step
  if edge < 0
    let missed = missed + 1
  end
  let instant = edge - 1n
  meas tran top_error find top_offset at=$&instant
  if abs(top_error) > top_worst
    let top_worst = abs(top_error)
  end
  foreach plate b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
    meas tran finger_error find finger_$plate at=$&instant
    echo "step $&step plate $plate error $&finger_error V"
    if abs(finger_error) > finger_worst
      let finger_worst = abs(finger_error)
    end
  end
  let step = step + 1
end
let top_error_mv = top_worst * 1e3
let finger_error_mv = finger_worst * 1e3
if missed = 0
  echo "top_error_mv = $&top_error_mv"
  echo "finger_error_mv = $&finger_error_mv"
else
  echo "tracking: $&missed sampling edges missing, the logic did not run"
end
.endc
.end
