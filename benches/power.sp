purl-pair average power, alternating reads and writes

* stimuli and the macro with its pin drivers and loads
.include build/benches/power_stim.spice
.include benches/macro_fixture.spice

.csparam supply_volts={vdd}

.control
save i(vmacro)
* Hold the largest step to 0.1 ns, as ngspice does without the bound. On the whole extracted
* macro, 0.2 ns held function but moved wordline pulse widths by 6% at ss_cold against 0.1 ns,
* and 0.1 ns has not been halved, so timing figures carry that doubt.
tran 0.1n 250n 0 0.1n

* cycles 1 to 10, five writes and five reads
meas tran supply_current avg i(vmacro) from=50n to=250n
let power_uw = -1e6 * supply_current * supply_volts
print power_uw
.endc
.end
