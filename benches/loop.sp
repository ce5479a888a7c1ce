medlar-pulse loop bench: phase margin of the RCG loop into the sensor, and its input impedance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include ../cells/medlar_bias.spice
.include ../cells/medlar_rcg.spice
.include ../cells/medlar_shaper.spice
.param vdd=1.8
.param cpad=1p iload=0
.param vac=0 iac=0 itest=0

* SUPPLY
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd_package 0.5
Lsupply vdd_package vdd 1n
Vground ground_source 0 0
Rground ground_source ground_package 0.5
Lground ground_package vss 1n

* REFERENCE CURRENT
Iref 0 ibias 20u
Rref ibias 0 10Meg
Cref ibias 0 1p

* SENSOR
* A zero-volt ammeter between the sensor and the anode separates the cell's own input impedance.
Vramp ramp 0 1
xsupply sipm_bias ramp sipm_supply
xbody sensor cathode sipm_bias sipm_body cpad={cpad}
xidle sensor cathode sipm_idle
Vsensor sensor anode 0
Iload 0 anode {iload}
Itest 0 anode dc 0 ac {itest}

* CHANNEL
* The comparator and the DAC are left out, with resistors in place of their bias inputs.
xbias vdd vss ibias i_tail i_amp i_comp i_sink i_dac i_dac_sink pd pd_b nbias vdd_up anode gate medlar_bias
xrcg vdd vss anode drain amp gate i_tail i_amp medlar_rcg
xsh vdd vss drain shaped replica i_sink vdd_up medlar_shaper
Vpd pd 0 0
Vpd_b pd_b 0 {vdd}
Rcomp i_comp vss 60k
Rdac i_dac vss 200k

* LOOP PROBE
* Middlebrook's pair of injections at the amp to gate wire, a series voltage then a shunt current.
Vprobe gate amp dc 0 ac {vac}
Iprobe 0 gate dc 0 ac {iac}

.control
set num_threads=1
set cases = ( pad1p pad5p low_current )

* Results that outlive one analysis are kept in shell variables, because a vector made with let
* belongs to the plot of the run that made it.
set failed = 0
set pm_deg = 1000
set zin_20mhz_ohm = 0

* CASES
* The low-current case pushes 340 uA into the anode, as at a 15-photoelectron peak, and keeps
* the 5 pF pad.
foreach index 1 2 3
  set case = $cases[$index]
  if $index = 1
    alterparam cpad=1p
    alterparam iload=0
  end
  if $index = 2
    alterparam cpad=5p
    alterparam iload=0
  end
  if $index = 3
    alterparam cpad=5p
    alterparam iload=340u
  end

  * VOLTAGE INJECTION
  * Each run is checked for its own probe condition, so that a failed analysis cannot pass on
  * the vectors of the run before it.
  alterparam vac=1
  alterparam iac=0
  alterparam itest=0
  reset
  ac dec 40 1k 10g
  set vplot = $curplot
  let probe_error = 1
  if length(frequency) > 100
    let probe_error = vecmax(mag(v(gate)-v(amp)-1))
  end
  set voltage_error = "$&probe_error"

  * CURRENT INJECTION
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 40 1k 10g
  let probe_error = 1
  let voltage_frequency = {$vplot}.frequency
  if length(frequency) = length(voltage_frequency)
    let probe_error = vecmax(mag(v(gate)-v(amp))) + vecmax(mag(frequency-voltage_frequency)) + $voltage_error
  end
  let ugf_hz = -1
  let phase_at_ugf = -1000
  if probe_error < 1e-6
    let tv = -{$vplot}.v(amp)/{$vplot}.v(gate)
    let ti = i(vprobe)/(1-i(vprobe))
    let loop_gain = (tv*ti-1)/(tv+ti+2)
    let loop_mag = mag(loop_gain)
    let loop_phase = 180/pi*cph(loop_gain)

    * A loop that is not negative at low frequency, or never crosses unity, has no margin.
    if real(loop_gain[0]) > 1
      meas ac ugf_hz when loop_mag=1 fall=1
    end
    if ugf_hz > 0
      meas ac phase_at_ugf find loop_phase at=$&ugf_hz
    end
  end
  if phase_at_ugf < -900
    echo "ERROR: no loop gain crossing in case $case"
    set failed = 1
  else
    let margin = 180 + phase_at_ugf
    let ugf_mhz = ugf_hz/1e6
    echo "pm_{$case} = $&margin"
    echo "ugf_{$case}_mhz = $&ugf_mhz"
    if margin < $pm_deg
      set pm_deg = "$&margin"
    end
  end

  * CLOSED-LOOP INPUT IMPEDANCE
  * zin_20mhz_ohm takes the worst of the standing-current cases. The low-current case is
  * printed on its own.
  alterparam iac=0
  alterparam itest=1
  reset
  ac lin 1 20meg 20meg
  let zin = -1
  if length(frequency) = 1
    if mag(v(gate)-v(amp)) < 1e-9
      let zin = mag(v(anode)/(1+i(vsensor)))
    end
  end
  if zin < 0
    echo "ERROR: no input impedance in case $case"
    set failed = 1
  else
    echo "zin_{$case}_ohm = $&zin"
    if $index < 3
      if zin > $zin_20mhz_ohm
        set zin_20mhz_ohm = "$&zin"
      end
    end
  end
end

if $failed > 0
  echo "ERROR: loop bench failed, pm_deg not printed"
  quit 1
end
echo "pm_deg = $pm_deg"
echo "zin_20mhz_ohm = $zin_20mhz_ohm"
.endc
.end
