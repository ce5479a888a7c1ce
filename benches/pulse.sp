medlar-pulse pulse bench: one-photoelectron amplitude over the .noise estimate at the shaper output
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sipm.spice
.include analog.spice
.include fixture.spice
.param vdd=1.8 vdd_start={vdd} trel=0 ramp_from=1 tramp=1u cpad=3p cells_idle=255 code=24 code_step=24 tstep=1

Vphoton photon 0 pwl(0 0 300n 0 300.05n 1 300.2n 1 300.25n 0)
Vac acref 0 dc 0 ac 1
Rac acref 0 1k
xcell anode cathode photon sipm_cell

.csparam supply={vdd}
.control
set num_threads=1

* NOISE
* ngspice has no transient noise, so these are .noise estimates over 10 kHz to 500 MHz: at the
* shaper output, and at the comparator input, where thr adds its own kT/C and the replica's noise.
noise v(shaped) Vac dec 50 10k 500Meg
setplot noise2
let noise_mv = onoise_total*1e3
print noise_mv
set noise = $&noise_mv
noise v(shaped, thr) Vac dec 50 10k 500Meg
setplot noise4
let noise_thr_mv = onoise_total*1e3
print noise_thr_mv
set noise_thr = $&noise_thr_mv

* ONE PHOTOELECTRON
tran 0.05n 700n 0 1n
meas tran baseline avg v(shaped) from=200n to=295n
meas tran bottom min v(shaped) from=300n to=600n
let baseline_v = baseline
let a1_mv = (baseline - bottom)*1e3
let snr_1pe = a1_mv/$noise
let snr_thr = a1_mv/$noise_thr
print baseline_v a1_mv snr_1pe snr_thr
.endc
.end
