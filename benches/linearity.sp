medlar-pulse linearity bench: output peaks for 1 to 15 simultaneous photoelectrons at a fixed threshold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include analog.spice
.include fixture.spice
.include linearity_events.spice
.param vdd=1.8 vdd_start={vdd} ramp_from=1 tramp=1u cpad=3p cells_idle={256-cells_fired} code=24 code_step=24 tstep=1

.option klu
.control
set num_threads=1
save v(shaped) i(Vm1)
tran 0.05n 9.3u 0 1n
meas tran standing avg i(Vm1) from=150n to=290n
let standing_ua = standing*1e6
print standing_ua

* PEAKS
* Each event starts at 300 ns + 600 ns k; its baseline is the 100 ns before it.
let peak = vector(15)
let charge = vector(15) + 1
let k = 0
while k < 15
  let start = 300n + 600n*k
  let before = start - 100n
  let stop = start + 400n
  meas tran base avg v(shaped) from=$&before to=$&start
  meas tran bottom min v(shaped) from=$&start to=$&stop
  let peak[k] = base - bottom
  let k = k + 1
end

* STRAIGHT-LINE FIT
let n = 15
let sx = mean(charge)*n
let sy = mean(peak)*n
let sxx = mean(charge*charge)*n
let sxy = mean(charge*peak)*n
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let offset = (sy - slope*sx)/n
let deviation = abs(peak - (offset + slope*charge))
let full_scale = vecmax(peak)
let dev_pct_fs = 100*vecmax(deviation)/full_scale
let a1_mv = peak[0]*1e3
let peak15_mv = peak[14]*1e3
let lowest_v = vecmin(v(shaped))
print a1_mv peak15_mv lowest_v dev_pct_fs

* PEAKS FOR THE DATASHEET
* wrdata needs a scale as long as the peaks, so they are copied into a plot of their own.
set wr_singlescale
set wr_vecnames
set peaks_plot = $curplot
setplot new
let photoelectrons = {$peaks_plot}.charge
let peak_v = {$peaks_plot}.peak
setscale photoelectrons
wrdata linearity_peaks.txt peak_v
.endc
.end
