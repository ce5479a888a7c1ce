medlar-pulse power-down bench: current into the channel and anode level over 100 us of power-down
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include ../cells/medlar_channel.spice
.include fixture.spice
.include pdown_events.spice
.option reltol=1e-3
.param vdd=1.8 vdd_start=0 ramp_from=0 tramp=2u cpad=3p cells_idle={256-cells_fired}
.param tpd=6u max_step=20n

xchannel vdd vss anode ibias clk rst_n pd cal_req hit cal_done cal_fault medlar_channel
Chit hit vss 2p
Cdone cal_done vss 1p
Cfault cal_fault vss 1p

* HOST
* Reset is held, so the code stays at 0. The analog state in power-down does not depend on it.
* The clock runs for 20 cycles only, 4 us after pd rises, where the current is taken with the clock
* buffer's switching in it. Each clock cycle costs about 1.6 s of run time, and 200 cycles had
* doubled the run.
Vclock clk_source 0 pulse(0 {vdd} 10u 1n 1n 49n 100n 20)
Rclock clk_source clk 50
Vreset rst_n 0 0
Vpd pd_source 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd})
Rpd pd_source pd 50
Vcal_req cal_req 0 0

* The host sleeps its reference 1 us after pd rises. --at ref_stop=1 leaves it on.
.param ref_stop={tpd+1u}

* The current is averaged over whole clock periods, so the clock buffer's switching is in it.
* pd_current adds the current into the reference pin to the supply's. A current out of the pin, into
* the host's Rref while the pin discharges, is not counted against it.
.csparam entry={tpd} window_end={tpd+100u} max_step={max_step}
.option klu
.control
set num_threads=1
save i(Vsupply) i(Vibias) v(anode) v(ibias)
tran 0.1n $&window_end 0 $&max_step
meas tran active_current avg i(Vsupply) from=5u to=6u
meas tran supply_current avg i(Vsupply) from=10u to=12u
meas tran pin_current avg i(Vibias) from=10u to=12u
meas tran stopped_current avg i(Vsupply) from=30u to=85u
meas tran stopped_pin_current avg i(Vibias) from=30u to=85u
meas tran pin_held avg v(ibias) from=30u to=85u
meas tran anode_active avg v(anode) from=5u to=6u
meas tran anode_held avg v(anode) from=30u to=85u
meas tran anode_peak max v(anode) from=$&entry to=$&window_end
let active_ua = -active_current*1e6
let pd_supply_ua = -supply_current*1e6
let pd_pin_ua = pin_current*1e6
let pd_current_ua = pd_supply_ua + pd_pin_ua*(pd_pin_ua gt 0)
let clock_stopped_ua = -stopped_current*1e6 + stopped_pin_current*1e6*(stopped_pin_current gt 0)
let pin_held_ua = stopped_pin_current*1e6
let pin_held_v = pin_held
let anode_active_v = anode_active
let anode_held_v = anode_held
let pd_anode_v = anode_peak
print active_ua anode_active_v anode_held_v
print pd_supply_ua pd_pin_ua pin_held_ua pin_held_v
print clock_stopped_ua pd_current_ua pd_anode_v
.endc
.end
