medlar-pulse supplydc bench: comparator input at a fixed code over the supply range, against the one-photoelectron amplitude
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include analog.spice
.include fixture.spice
.param vdd=1.8 vdd_start={vdd} ramp_from=1 tramp=1u cpad=3p cells_idle=255 code=26 code_step=26 tstep=1

Vphoton photon 0 pwl(0 0 300n 0 300.05n 1 300.2n 1 300.25n 0)
xcell anode cathode photon sipm_cell

.csparam supply={vdd}
.control
set num_threads=1

* A1 AT THE CORNER
tran 0.05n 700n 0 1n
meas tran baseline avg v(shaped) from=200n to=295n
meas tran bottom min v(shaped) from=300n to=600n
let a1 = baseline - bottom
set a1_v = "$&a1"

* GAP OVER THE SUPPLY RANGE
* A calibration at any supply in range must hold at every other one, so the figure is the
* widest spread of shaped minus thr over the range, inner points too.
set low = 1
set high = -1
foreach level 1.62 1.66 1.71 1.8 1.9 1.98
  alterparam vdd = $level
  reset
  op
  let gap = v(shaped) - v(thr)
  if gap lt $low
    set low = "$&gap"
  end
  if gap gt $high
    set high = "$&gap"
  end
end
let a1_mv = $a1_v*1e3
let spread_mv = ($high - $low)*1e3
let supply_spread_over_a1 = spread_mv/a1_mv
print a1_mv spread_mv supply_spread_over_a1
.endc
.end
