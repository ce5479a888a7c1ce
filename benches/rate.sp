medlar-pulse rate bench: baseline shift under a steady 2 million photoelectrons a second
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include analog.spice
.include fixture.spice
.param vdd=1.8 vdd_start={vdd} ramp_from=1 tramp=1u cpad=3p cells_idle=246 code=35 code_step=35 tstep=1

* EVENTS
* One photoelectron every 500 ns from 1 us to 5.5 us, each in a cell of its own.
Vphoton0 photon0 0 pwl(0 0 1000n 0 1000.05n 1 1000.2n 1 1000.25n 0)
xcell0 anode cathode photon0 sipm_cell
Vphoton1 photon1 0 pwl(0 0 1500n 0 1500.05n 1 1500.2n 1 1500.25n 0)
xcell1 anode cathode photon1 sipm_cell
Vphoton2 photon2 0 pwl(0 0 2000n 0 2000.05n 1 2000.2n 1 2000.25n 0)
xcell2 anode cathode photon2 sipm_cell
Vphoton3 photon3 0 pwl(0 0 2500n 0 2500.05n 1 2500.2n 1 2500.25n 0)
xcell3 anode cathode photon3 sipm_cell
Vphoton4 photon4 0 pwl(0 0 3000n 0 3000.05n 1 3000.2n 1 3000.25n 0)
xcell4 anode cathode photon4 sipm_cell
Vphoton5 photon5 0 pwl(0 0 3500n 0 3500.05n 1 3500.2n 1 3500.25n 0)
xcell5 anode cathode photon5 sipm_cell
Vphoton6 photon6 0 pwl(0 0 4000n 0 4000.05n 1 4000.2n 1 4000.25n 0)
xcell6 anode cathode photon6 sipm_cell
Vphoton7 photon7 0 pwl(0 0 4500n 0 4500.05n 1 4500.2n 1 4500.25n 0)
xcell7 anode cathode photon7 sipm_cell
Vphoton8 photon8 0 pwl(0 0 5000n 0 5000.05n 1 5000.2n 1 5000.25n 0)
xcell8 anode cathode photon8 sipm_cell
Vphoton9 photon9 0 pwl(0 0 5500n 0 5500.05n 1 5500.2n 1 5500.25n 0)
xcell9 anode cathode photon9 sipm_cell

.option klu
.control
set num_threads=1
save v(shaped)
tran 0.05n 6u 0 2n
meas tran baseline avg v(shaped) from=0.8u to=0.99u
meas tran bottom min v(shaped) from=1u to=1.3u
meas tran level_late avg v(shaped) from=5.4u to=5.49u
meas tran mean_late avg v(shaped) from=4.5u to=5.5u
let a1_mv = (baseline - bottom)*1e3
let shift_mv = (baseline - level_late)*1e3
let mean_shift_mv = (baseline - mean_late)*1e3
let shift_over_a1 = shift_mv/a1_mv
print a1_mv shift_mv mean_shift_mv shift_over_a1
.endc
.end
