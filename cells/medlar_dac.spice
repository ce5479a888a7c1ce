.subckt medlar_dac vdd vss i_dac i_dac_sink replica ibias d0 d1 d2 d3 d4 d5 thr vdd_up

* STRING SCALING
* A w=2.85 res_high_po is 115 ohm of head plus 114 ohm per um of (l + 0.247) at tt.
* Re-scale the step with l_unit.
.param l_unit = 1.53     $ 317 ohm, at 5 uA one code is 1.59 mV, so 8.5 codes sit near A1/2 between ss (A1/16) and ff (A1/17.8)

* STRING
* i_dac feeds tap 63 and i_dac_sink draws the same current from tap 0. Tap 32 is the centre
* node of the baseline copy below, so the window is centred on the baseline at every corner and
* a tap looks into 20 kOhm or less. Any difference of the two currents flows into the centre.
XRU0 t1 i_dac_sink vss sky130_fd_pr__res_high_po w=2.85 l={l_unit} $ one unit per code, matched to R_T
XRU1 t2 t1 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU2 t3 t2 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU3 t4 t3 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU4 t5 t4 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU5 t6 t5 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU6 t7 t6 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU7 t8 t7 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU8 t9 t8 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU9 t10 t9 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU10 t11 t10 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU11 t12 t11 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU12 t13 t12 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU13 t14 t13 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU14 t15 t14 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU15 t16 t15 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU16 t17 t16 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU17 t18 t17 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU18 t19 t18 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU19 t20 t19 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU20 t21 t20 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU21 t22 t21 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU22 t23 t22 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU23 t24 t23 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU24 t25 t24 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU25 t26 t25 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU26 t27 t26 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU27 t28 t27 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU28 t29 t28 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU29 t30 t29 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU30 t31 t30 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU31 center t31 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU32 t33 center vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU33 t34 t33 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU34 t35 t34 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU35 t36 t35 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU36 t37 t36 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU37 t38 t37 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU38 t39 t38 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU39 t40 t39 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU40 t41 t40 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU41 t42 t41 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU42 t43 t42 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU43 t44 t43 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU44 t45 t44 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU45 t46 t45 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU46 t47 t46 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU47 t48 t47 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU48 t49 t48 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU49 t50 t49 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU50 t51 t50 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU51 t52 t51 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU52 t53 t52 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU53 t54 t53 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU54 t55 t54 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU55 t56 t55 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU56 t57 t56 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU57 t58 t57 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU58 t59 t58 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU59 t60 t59 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU60 t61 t60 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU61 t62 t61 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}
XRU62 i_dac t62 vss sky130_fd_pr__res_high_po w=2.85 l={l_unit}

* BASELINE COPY
* shaped is 0.22 rt + 0.78 ref at DC, and rt follows vdd and temperature through XMout's
* channel-length modulation and the sink, which the shaper's replica does not copy. The centre
* mixes the replica with a sixth-scale copy of rt's whole DC path (diode, output, sink and
* six R_T units), fed from ibias so that it carries no signal. The two series units set the
* mix to about 0.6 replica and 0.4 copy, which holds shaped minus thr within 0.01 mV/C.
XMcopy_feed copy_gate ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=120 nf=15 ad=17.4 as=20.3 pd=124 ps=130 ; 75 uA, a sixth of M1's 450 uA
XMcopy_diode copy_gate copy_gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=400 nf=16 ad=58 as=59.2 pd=404.6 ps=413.1 ; a sixth of XMdiode, same 25 um fingers
XMcopy_out center copy_gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=8 ad=29 as=30.2 pd=202.3 ps=210.8 ; a sixth of XMout
XMcopy_sink center ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=21.5 nf=3 ad=3.12 as=4.68 pd=22.3 ps=33.4 ; 13.4 uA, a sixth of the sink less the pull-down's share
XRcopy_1 center copy_1 vss sky130_fd_pr__res_high_po w=2.85 l=72.58 ; six R_T units, a sixth of rt's load
XRcopy_2 copy_1 copy_2 vss sky130_fd_pr__res_high_po w=2.85 l=72.58
XRcopy_3 copy_2 copy_3 vss sky130_fd_pr__res_high_po w=2.85 l=72.58
XRcopy_4 copy_3 copy_4 vss sky130_fd_pr__res_high_po w=2.85 l=72.58
XRcopy_5 copy_4 copy_5 vss sky130_fd_pr__res_high_po w=2.85 l=72.58
XRcopy_6 copy_5 vss vss sky130_fd_pr__res_high_po w=2.85 l=72.58
XRseries_1 replica series_1 vss sky130_fd_pr__res_high_po w=2.85 l=72.58 ; two R_T units from the replica
XRseries_2 series_1 center vss sky130_fd_pr__res_high_po w=2.85 l=72.58
XCcenter vss center vss vss sky130_fd_pr__nfet_01v8 L=4 W=120 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74 ; 4 pF, filters the copy's noise above 2 MHz

* SUPPLY PULL-DOWN
* The replica's pull-up was trimmed to carry rt's share of the supply coupling on its own, so
* with the copy the centre follows vdd by about 6 mV too much over 1.62 to 1.98 V. A current
* of (vdd - Vgs) / 800 kOhm taken from the centre removes it. The centre impedance and the
* resistor are both res_high_po, so the correction holds over the resistor corners.
XRdown_1 vdd_up down_1 vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 800 kOhm as ten units
XRdown_2 down_1 down_2 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRdown_3 down_2 down_3 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRdown_4 down_3 down_4 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRdown_5 down_4 down_5 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRdown_6 down_5 down_6 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRdown_7 down_6 down_7 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRdown_8 down_7 down_8 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRdown_9 down_8 down_9 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRdown_10 down_9 down_gate vss sky130_fd_pr__res_high_po w=0.35 l=80
XMdown_diode down_gate down_gate vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 1.3 uA
XMdown center down_gate vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPLEMENTS
XNINV0 d0_b d0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 64 switch gates in about 1 ns
XPINV0 d0_b d0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for even edges
XNINV1 d1_b d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPINV1 d1_b d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNINV2 d2_b d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPINV2 d2_b d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNINV3 d3_b d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPINV3 d3_b d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNINV4 d4_b d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPINV4 d4_b d4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNINV5 d5_b d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPINV5 d5_b d5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* TAP TREE
* Level k is steered by d<k>. The taps sit between 0.85 and 1.3 V, and near 0.9 V with low
* resistors, slow transistors, 1.62 V and -20 C, where neither switch of a transmission gate
* conducts with its body on a rail. Every body is on the centre instead, which is never more than
* 32 codes (60 mV) from a tap, so the switches see no body effect: the pfets share one n-well and
* the nfets one p-well isolated by a deep n-well on vdd, both wells tied to the centre. Bodies on
* the tree nodes were slower, because the wells' charge then moves with every code change.
* The nfet is 0.35 um long, where the lvt device conducts best, and the two gate areas are about
* equal (0.22 and 0.19 um2), which keeps the charge a code change leaves on the tree small.
* level 0
XNL0_0 n1_0 d0_b i_dac_sink center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_0 n1_0 d0 i_dac_sink center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_0 n1_0 d0 t1 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_0 n1_0 d0_b t1 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_1 n1_1 d0_b t2 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_1 n1_1 d0 t2 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_1 n1_1 d0 t3 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_1 n1_1 d0_b t3 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_2 n1_2 d0_b t4 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_2 n1_2 d0 t4 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_2 n1_2 d0 t5 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_2 n1_2 d0_b t5 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_3 n1_3 d0_b t6 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_3 n1_3 d0 t6 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_3 n1_3 d0 t7 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_3 n1_3 d0_b t7 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_4 n1_4 d0_b t8 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_4 n1_4 d0 t8 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_4 n1_4 d0 t9 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_4 n1_4 d0_b t9 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_5 n1_5 d0_b t10 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_5 n1_5 d0 t10 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_5 n1_5 d0 t11 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_5 n1_5 d0_b t11 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_6 n1_6 d0_b t12 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_6 n1_6 d0 t12 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_6 n1_6 d0 t13 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_6 n1_6 d0_b t13 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_7 n1_7 d0_b t14 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_7 n1_7 d0 t14 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_7 n1_7 d0 t15 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_7 n1_7 d0_b t15 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_8 n1_8 d0_b t16 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_8 n1_8 d0 t16 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_8 n1_8 d0 t17 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_8 n1_8 d0_b t17 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_9 n1_9 d0_b t18 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_9 n1_9 d0 t18 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_9 n1_9 d0 t19 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_9 n1_9 d0_b t19 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_10 n1_10 d0_b t20 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_10 n1_10 d0 t20 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_10 n1_10 d0 t21 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_10 n1_10 d0_b t21 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_11 n1_11 d0_b t22 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_11 n1_11 d0 t22 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_11 n1_11 d0 t23 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_11 n1_11 d0_b t23 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_12 n1_12 d0_b t24 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_12 n1_12 d0 t24 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_12 n1_12 d0 t25 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_12 n1_12 d0_b t25 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_13 n1_13 d0_b t26 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_13 n1_13 d0 t26 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_13 n1_13 d0 t27 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_13 n1_13 d0_b t27 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_14 n1_14 d0_b t28 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_14 n1_14 d0 t28 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_14 n1_14 d0 t29 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_14 n1_14 d0_b t29 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_15 n1_15 d0_b t30 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_15 n1_15 d0 t30 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_15 n1_15 d0 t31 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_15 n1_15 d0_b t31 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_16 n1_16 d0_b center center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_16 n1_16 d0 center center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_16 n1_16 d0 t33 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_16 n1_16 d0_b t33 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_17 n1_17 d0_b t34 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_17 n1_17 d0 t34 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_17 n1_17 d0 t35 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_17 n1_17 d0_b t35 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_18 n1_18 d0_b t36 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_18 n1_18 d0 t36 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_18 n1_18 d0 t37 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_18 n1_18 d0_b t37 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_19 n1_19 d0_b t38 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_19 n1_19 d0 t38 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_19 n1_19 d0 t39 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_19 n1_19 d0_b t39 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_20 n1_20 d0_b t40 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_20 n1_20 d0 t40 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_20 n1_20 d0 t41 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_20 n1_20 d0_b t41 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_21 n1_21 d0_b t42 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_21 n1_21 d0 t42 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_21 n1_21 d0 t43 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_21 n1_21 d0_b t43 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_22 n1_22 d0_b t44 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_22 n1_22 d0 t44 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_22 n1_22 d0 t45 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_22 n1_22 d0_b t45 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_23 n1_23 d0_b t46 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_23 n1_23 d0 t46 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_23 n1_23 d0 t47 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_23 n1_23 d0_b t47 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_24 n1_24 d0_b t48 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_24 n1_24 d0 t48 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_24 n1_24 d0 t49 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_24 n1_24 d0_b t49 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_25 n1_25 d0_b t50 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_25 n1_25 d0 t50 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_25 n1_25 d0 t51 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_25 n1_25 d0_b t51 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_26 n1_26 d0_b t52 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_26 n1_26 d0 t52 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_26 n1_26 d0 t53 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_26 n1_26 d0_b t53 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_27 n1_27 d0_b t54 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_27 n1_27 d0 t54 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_27 n1_27 d0 t55 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_27 n1_27 d0_b t55 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_28 n1_28 d0_b t56 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_28 n1_28 d0 t56 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_28 n1_28 d0 t57 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_28 n1_28 d0_b t57 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_29 n1_29 d0_b t58 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_29 n1_29 d0 t58 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_29 n1_29 d0 t59 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_29 n1_29 d0_b t59 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_30 n1_30 d0_b t60 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_30 n1_30 d0 t60 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_30 n1_30 d0 t61 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_30 n1_30 d0_b t61 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL0_31 n1_31 d0_b t62 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL0_31 n1_31 d0 t62 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH0_31 n1_31 d0 i_dac center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH0_31 n1_31 d0_b i_dac center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* level 1
XNL1_0 n2_0 d1_b n1_0 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_0 n2_0 d1 n1_0 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_0 n2_0 d1 n1_1 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_0 n2_0 d1_b n1_1 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_1 n2_1 d1_b n1_2 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_1 n2_1 d1 n1_2 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_1 n2_1 d1 n1_3 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_1 n2_1 d1_b n1_3 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_2 n2_2 d1_b n1_4 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_2 n2_2 d1 n1_4 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_2 n2_2 d1 n1_5 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_2 n2_2 d1_b n1_5 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_3 n2_3 d1_b n1_6 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_3 n2_3 d1 n1_6 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_3 n2_3 d1 n1_7 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_3 n2_3 d1_b n1_7 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_4 n2_4 d1_b n1_8 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_4 n2_4 d1 n1_8 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_4 n2_4 d1 n1_9 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_4 n2_4 d1_b n1_9 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_5 n2_5 d1_b n1_10 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_5 n2_5 d1 n1_10 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_5 n2_5 d1 n1_11 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_5 n2_5 d1_b n1_11 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_6 n2_6 d1_b n1_12 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_6 n2_6 d1 n1_12 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_6 n2_6 d1 n1_13 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_6 n2_6 d1_b n1_13 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_7 n2_7 d1_b n1_14 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_7 n2_7 d1 n1_14 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_7 n2_7 d1 n1_15 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_7 n2_7 d1_b n1_15 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_8 n2_8 d1_b n1_16 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_8 n2_8 d1 n1_16 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_8 n2_8 d1 n1_17 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_8 n2_8 d1_b n1_17 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_9 n2_9 d1_b n1_18 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_9 n2_9 d1 n1_18 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_9 n2_9 d1 n1_19 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_9 n2_9 d1_b n1_19 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_10 n2_10 d1_b n1_20 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_10 n2_10 d1 n1_20 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_10 n2_10 d1 n1_21 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_10 n2_10 d1_b n1_21 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_11 n2_11 d1_b n1_22 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_11 n2_11 d1 n1_22 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_11 n2_11 d1 n1_23 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_11 n2_11 d1_b n1_23 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_12 n2_12 d1_b n1_24 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_12 n2_12 d1 n1_24 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_12 n2_12 d1 n1_25 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_12 n2_12 d1_b n1_25 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_13 n2_13 d1_b n1_26 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_13 n2_13 d1 n1_26 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_13 n2_13 d1 n1_27 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_13 n2_13 d1_b n1_27 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_14 n2_14 d1_b n1_28 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_14 n2_14 d1 n1_28 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_14 n2_14 d1 n1_29 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_14 n2_14 d1_b n1_29 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1_15 n2_15 d1_b n1_30 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL1_15 n2_15 d1 n1_30 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1_15 n2_15 d1 n1_31 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH1_15 n2_15 d1_b n1_31 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* level 2
XNL2_0 n3_0 d2_b n2_0 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL2_0 n3_0 d2 n2_0 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH2_0 n3_0 d2 n2_1 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH2_0 n3_0 d2_b n2_1 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL2_1 n3_1 d2_b n2_2 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL2_1 n3_1 d2 n2_2 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH2_1 n3_1 d2 n2_3 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH2_1 n3_1 d2_b n2_3 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL2_2 n3_2 d2_b n2_4 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL2_2 n3_2 d2 n2_4 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH2_2 n3_2 d2 n2_5 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH2_2 n3_2 d2_b n2_5 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL2_3 n3_3 d2_b n2_6 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL2_3 n3_3 d2 n2_6 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH2_3 n3_3 d2 n2_7 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH2_3 n3_3 d2_b n2_7 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL2_4 n3_4 d2_b n2_8 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL2_4 n3_4 d2 n2_8 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH2_4 n3_4 d2 n2_9 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH2_4 n3_4 d2_b n2_9 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL2_5 n3_5 d2_b n2_10 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL2_5 n3_5 d2 n2_10 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH2_5 n3_5 d2 n2_11 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH2_5 n3_5 d2_b n2_11 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL2_6 n3_6 d2_b n2_12 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL2_6 n3_6 d2 n2_12 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH2_6 n3_6 d2 n2_13 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH2_6 n3_6 d2_b n2_13 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL2_7 n3_7 d2_b n2_14 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL2_7 n3_7 d2 n2_14 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH2_7 n3_7 d2 n2_15 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH2_7 n3_7 d2_b n2_15 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* level 3
XNL3_0 n4_0 d3_b n3_0 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL3_0 n4_0 d3 n3_0 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH3_0 n4_0 d3 n3_1 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH3_0 n4_0 d3_b n3_1 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL3_1 n4_1 d3_b n3_2 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL3_1 n4_1 d3 n3_2 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH3_1 n4_1 d3 n3_3 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH3_1 n4_1 d3_b n3_3 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL3_2 n4_2 d3_b n3_4 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL3_2 n4_2 d3 n3_4 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH3_2 n4_2 d3 n3_5 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH3_2 n4_2 d3_b n3_5 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL3_3 n4_3 d3_b n3_6 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL3_3 n4_3 d3 n3_6 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH3_3 n4_3 d3 n3_7 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH3_3 n4_3 d3_b n3_7 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* level 4
XNL4_0 n5_0 d4_b n4_0 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL4_0 n5_0 d4 n4_0 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH4_0 n5_0 d4 n4_1 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH4_0 n5_0 d4_b n4_1 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL4_1 n5_1 d4_b n4_2 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL4_1 n5_1 d4 n4_2 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH4_1 n5_1 d4 n4_3 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH4_1 n5_1 d4_b n4_3 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* level 5
XNL5_0 thr d5_b n5_0 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPL5_0 thr d5 n5_0 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH5_0 thr d5 n5_1 center sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPH5_0 thr d5_b n5_1 center sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* WELL LOADS
* Both wells load the centre. Estimated for the arrays as they will be drawn (63 pfet pairs in
* about 330 um2 of n-well, 63 nfet pairs in about 240 um2 of p-well) with the kit's junction
* capacitance at about 1 V of reverse bias.
Cwire_nwell center vss 54f  $ n-well to substrate, 0.058 fF/um2 and 0.45 fF/um
Cwire_pwell center vdd 90f  $ p-well to the deep n-well, 0.30 fF/um2 and 0.31 fF/um

* WIRE LOAD
Cwire_thr thr vss 20f  $ comparator input and routing

.ends medlar_dac
