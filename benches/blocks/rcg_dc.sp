medlar-pulse rcg block bench: operating point and a 15-photoelectron current step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/medlar_bias.spice
.include ../../cells/medlar_rcg.spice
.param vdd=1.8 cpad=3p istep=340u

* SUPPLY
* Each block has its own source so that its current can be read.
Vbias_supply vdd_bias 0 {vdd}
Vrcg_supply vdd_rcg 0 {vdd}
Vload_supply vdd_load 0 {vdd}
Vground vss 0 0

* REFERENCE CURRENT
Iref 0 ibias 20u
Rref ibias 0 10Meg
Cref ibias 0 1p

* SENSOR STAND-IN
Csensor anode sensor_mid 59p
Rsensor sensor_mid vss 1k
Cpad anode vss {cpad}
Istep 0 anode pulse(0 {istep} 100n 1n 1n 300n 10u)

* DRAIN LOAD STAND-IN
* A copy of the shaper's input diode, with an ammeter for M1's current.
XMload load load vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.5 W=2400 nf=96 ad=348 as=355.25 pd=2427.84 ps=2478.42
Vdrain load drain 0

* BLOCKS
xbias vdd_bias vss ibias i_tail i_amp i_comp i_sink i_dac i_dac_sink pd pd_b nbias vdd_up anode gate medlar_bias
Vpd pd 0 0
Vpd_b pd_b 0 {vdd}
xrcg vdd_rcg vss anode drain gate gate i_tail i_amp medlar_rcg
Rcomp i_comp vss 60k
Rsink i_sink vss 60k
Rdac i_dac vss 200k

.control
set num_threads=1
option noinit

* OPERATING POINT
op
let standing_ua = i(vdrain)*1e6
let anode_v = v(anode)
let drain_v = v(drain)
let m1_margin_v = v(drain)-v(anode)-@m.xrcg.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_margin_v = v(anode)-v(xrcg.tail_source)-@m.xrcg.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let bias_supply_ua = -i(vbias_supply)*1e6
let rcg_supply_ua = -i(vrcg_supply)*1e6
echo "standing_ua = $&standing_ua"
echo "anode_v = $&anode_v"
echo "drain_v = $&drain_v"
echo "m1_margin_v = $&m1_margin_v"
echo "tail_margin_v = $&tail_margin_v"
echo "bias_supply_ua = $&bias_supply_ua"
echo "rcg_supply_ua = $&rcg_supply_ua"

* CURRENT STEP
tran 0.2n 500n
let m1 = i(vdrain)*1e6
meas tran m1_before find m1 at=99n
meas tran m1_during find m1 at=380n
meas tran m1_dip min m1 from=100n to=250n
meas tran anode_peak max v(anode) from=100n to=400n
let m1_pulse_ua = m1_during
let step_ua = m1_before - m1_during
let overshoot_pct = 100*(m1_during - m1_dip)/step_ua
let anode_swing_mv = 1e3*(anode_peak - v(anode)[0])

* Settling to 1% of the step
let tolerance = 0.01*step_ua
let settle_ns = -1
let index = 0
while index < length(time)
  if time[index] > 100n
    if time[index] < 380n
      if abs(m1[index] - m1_during) > tolerance
        let settle_ns = (time[index] - 100n)*1e9
      end
    end
  end
  let index = index + 1
end
echo "m1_pulse_ua = $&m1_pulse_ua"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
echo "anode_swing_mv = $&anode_swing_mv"
.endc
.end
