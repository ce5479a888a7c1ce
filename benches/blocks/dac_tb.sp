medlar_dac block bench: levels at DC and an 8-code step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/medlar_dac.spice

.param supply = 1.8
.func bit(code, index) {floor(code / pow(2, index)) - 2 * floor(code / pow(2, index + 1))}

* SUPPLIES AND BIAS
Vdd vdd 0 {supply}
Vss vss 0 0
Idac 0 i_dac 5u
Idac_sink i_dac_sink 0 5u
* The shaper's baseline replica, about 15 kOhm behind its 4 pF filter
Vref replica_source 0 1.12
Rref replica_source replica 15k
Cref replica 0 4p
* The bias tree's reference diode, 20 uA, which feeds the cell's baseline copy
Iref 0 ibias 20u
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* CODE DRIVERS
* The transient steps from code 24 to 32 at 20 ns, all six bits move. The DC loop overrides the dc values.
Vc0 c0 0 dc 0 PULSE({supply * bit(24, 0)} {supply * bit(32, 0)} 20n 100p 100p 1 2)
Vc1 c1 0 dc 0 PULSE({supply * bit(24, 1)} {supply * bit(32, 1)} 20n 100p 100p 1 2)
Vc2 c2 0 dc 0 PULSE({supply * bit(24, 2)} {supply * bit(32, 2)} 20n 100p 100p 1 2)
Vc3 c3 0 dc 0 PULSE({supply * bit(24, 3)} {supply * bit(32, 3)} 20n 100p 100p 1 2)
Vc4 c4 0 dc 0 PULSE({supply * bit(24, 4)} {supply * bit(32, 4)} 20n 100p 100p 1 2)
Vc5 c5 0 dc 0 PULSE({supply * bit(24, 5)} {supply * bit(32, 5)} 20n 100p 100p 1 2)
Xb0 c0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
Xb1 c1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
Xb2 c2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
Xb3 c3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
Xb4 c4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
Xb5 c5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
XDAC vdd vss i_dac i_dac_sink replica ibias d0 d1 d2 d3 d4 d5 thr vdd medlar_dac
* Fills thr up to its 50 fF budget on top of the cell's own wire load and switches.
Cload_thr thr vss 25f

.control
set noaskquit

* LEVELS
let supply = 1.8
let levels = vector(64)
let top_pin = vector(1)
let code = 0
while code < 64
  let b0 = supply * (code - 2 * floor(code / 2))
  let b1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = supply * (floor(code / 8) - 2 * floor(code / 16))
  let b4 = supply * (floor(code / 16) - 2 * floor(code / 32))
  let b5 = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  op
  let levels[code] = v(thr)
  let top_pin[0] = v(i_dac)
  echo "code $&code thr $&v(thr) V"
  destroy
  let code = code + 1
end

* STEPS AND WINDOW
let steps = levels[1,63] - levels[0,62]
let lsb = (levels[63] - levels[0]) / 63
let step_max_mv = 1000 * maximum(steps)
let step_min_mv = 1000 * minimum(steps)
let step_max_lsb = maximum(steps) / lsb
let step_min_lsb = minimum(steps) / lsb
let window_low = levels[0]
let window_high = levels[63]
let lsb_mv = 1000 * lsb
echo "window_low = $&window_low V"
echo "window_high = $&window_high V"
echo "i_dac_pin = $&top_pin V at code 63"
echo "lsb_mean = $&lsb_mv mV"
echo "step_max = $&step_max_mv mV = $&step_max_lsb lsb"
echo "step_min = $&step_min_mv mV = $&step_min_lsb lsb"

* SETTLING OF AN 8-CODE STEP
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
tran 0.1n 400n 0 0.2n
let target = levels[32]
let tolerance = 0.25 * lsb
let error = abs(v(thr) - target)
let index = length(error) - 1
while index > 0
  if error[index] > tolerance
    break
  end
  let index = index - 1
end
let settle_ns = 1e9 * (time[index] - 20n)
let error_end_lsb = error[length(error) - 1] / lsb
echo "settle_8lsb = $&settle_ns ns to 0.25 lsb (code 24 to 32)"
echo "error_at_400ns = $&error_end_lsb lsb"
.endc

.end
