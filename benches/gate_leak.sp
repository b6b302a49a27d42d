* cerslope gate-line leakage of the open filter bypass
.include $ROOT/circuits/ramp.sp

* Only the bypass pair can leak from the gate line. The units' gates draw no
* current in the kit's hv models, and rhigh and cap_cmim have no junction.
* The gate-line side is held 1 V below vdda and the diode side 1 V below or
* 1 V above that, so the open channel sees the full voltage either way.
VDDA vdda 0 {vdd}
VBYPASS bypass_h 0 0
VBYPASSB bypass_hb 0 {vdd}

* diode side low
VGATELOW gate_low 0 {vdd-1}
VDIODELOW diode_low 0 {vdd-2}
XLOW diode_low gate_low bypass_h bypass_hb vdda ramp_bypass

* diode side at vdda
VGATEHIGH gate_high 0 {vdd-1}
VDIODEHIGH diode_high 0 {vdd}
XHIGH diode_high gate_high bypass_h bypass_hb vdda ramp_bypass

.control
set num_threads=1
op

* net current from the pair into the held gate line
let leak_low_pa = i(vgatelow) * 1e12
let leak_high_pa = i(vgatehigh) * 1e12
let gate_leak_pa = max(abs(leak_low_pa), abs(leak_high_pa))
echo "leak_low_pa = $&leak_low_pa"
echo "leak_high_pa = $&leak_high_pa"
echo "gate_leak_pa = $&gate_leak_pa"
.endc
.end
