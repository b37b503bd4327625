coiboot power at typical

.option num_threads=1
.include spice/coiboot_analog.spice
.include spice/coiboot.spice
.include benches/lib/converter.spice
.model coiboot_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/coiboot_sar.vvp"]
.csparam supply={vdd}
.csparam half={0.5*vdd}

* INPUT
* Full-scale sine, 109.375 kHz, so the eight conversions spread over the range.
vvin vin_source 0 sin(0.75 0.74 109.375k 0)
rvin vin_source vin 50

.save v(vdda) i(vvdda) v(vref) i(vvref) v(valid)
.tran 1n 9.2075u

.control
run
* eight whole conversions, after the first
let analog = -v(vdda) * i(vvdda)
let reference = -v(vref) * i(vvref)
meas tran analog_w avg analog from=1.2075u to=9.2075u
meas tran reference_w avg reference from=1.2075u to=9.2075u
let vdda_uw = analog_w * 1e6
let vref_uw = reference_w * 1e6
let power_uw = vdda_uw + vref_uw

* CONVERSIONS IN THE WINDOW
* A parked converter draws almost nothing. The eighth valid in the window must
* exist, or this measure fails and with it the run.
meas tran eighth when v(valid)=half rise=8 from=1.2075u
echo "vdda_uw = $&vdda_uw"
echo "vref_uw = $&vref_uw"
echo "power_uw = $&power_uw"
.endc
.end
