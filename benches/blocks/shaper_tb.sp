medlar_shaper block testbench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/medlar_shaper.spice

.param vsupply=1.8
.param npe=1
.param nsecond=0
.param tsecond=150n

* SUPPLY AND BIAS
Vdd vdd 0 {vsupply}
Vss vss 0 0
Iisink vdd i_sink 10u

* INPUT DEVICE STAND-IN
* M1 pulls 450 uA and drops by 22.7 uA per photoelectron, 0.45 ns rise and 62 ns recovery.
Im1 drain vss DC 450u AC 1
Ipe vss drain EXP(0 {npe*22.7u} 20n 0.45n 20n 62n)
Ipe2 vss drain EXP(0 {nsecond*22.7u} {20n+tsecond} 0.45n {20n+tsecond} 62n)

Xdut vdd vss drain shaped replica i_sink vdd medlar_shaper
Cload shaped vss 20f ; comparator input

.option noinit

.control
* BASELINE
op
set keep = $curplot
let baseline_v = v(shaped)
print baseline_v v(drain)

* PULSE HEIGHTS FOR 1 TO 15 PHOTOELECTRONS
let peaks = vector(15)
let floor_v = vector(15)
let return_ns = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam npe=$n
  alterparam nsecond=0
  reset
  tran 0.1n 320n
  meas tran vlow MIN v(shaped) from=20n to=320n
  let {$keep}.peaks[$n - 1] = {$keep}.baseline_v - vlow
  let {$keep}.floor_v[$n - 1] = vlow
  if $n = 3
    let limit = {$keep}.baseline_v - 0.25 * {$keep}.peaks[0]
    meas tran t_return WHEN v(shaped)=limit RISE=1
    let {$keep}.return_ns = (t_return - 20n) * 1e9
  end
end
setplot $keep

let a1_mv = peaks[0] * 1000
let min15_v = floor_v[14]
let count = vector(15) + 1
let sx = 15 * mean(count)
let sxx = 15 * mean(count * count)
let sy = 15 * mean(peaks)
let sxy = 15 * mean(count * peaks)
let slope = (15 * sxy - sx * sy) / (15 * sxx - sx * sx)
let offset = (sy - slope * sx) / 15
let residual = abs(peaks - offset - slope * count)
let linearity_pct = 100 * vecmax(residual) / (offset + 15 * slope)
print a1_mv min15_v linearity_pct return_ns

* PAIRS 150 NS APART
* A comparator is modelled with the trip at 0.5 A1 and the release 0.25 A1 below the baseline.
let trip = baseline_v - 0.5 * peaks[0]
let release = baseline_v - 0.25 * peaks[0]
foreach first 1 3
  alterparam npe=$first
  alterparam nsecond=1
  reset
  tran 0.1n 420n
  meas tran gap_high MAX v(shaped) from=60n to=170n
  meas tran second_low MIN v(shaped) from=170n to=420n
  let release_margin_mv = (gap_high - {$keep}.release) * 1000
  let trip_margin_mv = ({$keep}.trip - second_low) * 1000
  echo pair $first then 1 pe
  print release_margin_mv trip_margin_mv
end
setplot $keep

* NOISE
* Im1 is noiseless, so this is the shaper's own output noise.
noise v(shaped) Im1 dec 20 10k 500meg
let noise_uv = onoise_total * 1e6
echo rms noise at shaped, 10 kHz to 500 MHz, from .noise (an estimate)
print noise_uv
.endc

.end
