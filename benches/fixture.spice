* Bench fixture: supply, reference current and the sensor at its idle cells
* Parameters from the deck: vdd, vdd_start, cells_idle, cpad, ramp_from and tramp (start of the
* 2 us sensor bias ramp).

* SUPPLY
* The source ramps to vdd in 1 us. Both supply pins reach the board through the package.
Vsupply vdd_source 0 pwl(0 {vdd_start} 1u {vdd})
Rsupply vdd_source vdd_package 0.5
Lsupply vdd_package vdd 1n
Vground ground_source 0 0
Rground ground_source ground_package 0.5
Lground ground_package vss 1n

* REFERENCE CURRENT
* A host may sleep its reference generator. The current then stops at ref_stop and returns at
* ref_start, with 10 ns edges. The defaults never stop it. A deck that sets them must do so
* after including this file, because the last .param of a name wins.
.param ref_stop=1 ref_start=2
Iref 0 ibias_host pwl(0 20u {ref_stop} 20u {ref_stop+10n} 0 {ref_start} 0 {ref_start+10n} 20u)
Rref ibias_host 0 10Meg
Cref ibias_host 0 1p
Vibias ibias_host ibias 0

* SENSOR
* Held 1 V below breakdown until tramp, then raised by 7 V in 2 us to 6 V of excess bias.
Vramp ramp 0 pwl(0 {ramp_from} {tramp} {ramp_from} {tramp+2u} 1)
xsupply sipm_bias ramp sipm_supply
xbody anode cathode sipm_bias sipm_body cpad={cpad}
xidle anode cathode sipm_idle cells={cells_idle}
