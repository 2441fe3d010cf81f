purl-pair average power, alternating reads and writes

* stimuli and the macro with its pin drivers and loads
.include build/benches/power_stim.spice
.include benches/macro_fixture.spice

.csparam supply_volts={vdd}

.control
save i(vmacro)
tran 0.1n 250n

* cycles 1 to 10, five writes and five reads
meas tran supply_current avg i(vmacro) from=50n to=250n
let power_uw = -1e6 * supply_current * supply_volts
print power_uw
.endc
.end
