* SWITCHING LOGIC
* 32 kit inverters on the channel's supply pin switch together on every clock edge: four from
* the clock pin, each driving seven more.
xlogic0 clk vss vss vdd vdd logic0 sky130_fd_sc_hd__inv_1
xlogic1 clk vss vss vdd vdd logic1 sky130_fd_sc_hd__inv_1
xlogic2 clk vss vss vdd vdd logic2 sky130_fd_sc_hd__inv_1
xlogic3 clk vss vss vdd vdd logic3 sky130_fd_sc_hd__inv_1
xlogic4 logic0 vss vss vdd vdd load4 sky130_fd_sc_hd__inv_1
Cload4 load4 vss 5f
xlogic5 logic0 vss vss vdd vdd load5 sky130_fd_sc_hd__inv_1
Cload5 load5 vss 5f
xlogic6 logic0 vss vss vdd vdd load6 sky130_fd_sc_hd__inv_1
Cload6 load6 vss 5f
xlogic7 logic0 vss vss vdd vdd load7 sky130_fd_sc_hd__inv_1
Cload7 load7 vss 5f
xlogic8 logic0 vss vss vdd vdd load8 sky130_fd_sc_hd__inv_1
Cload8 load8 vss 5f
xlogic9 logic0 vss vss vdd vdd load9 sky130_fd_sc_hd__inv_1
Cload9 load9 vss 5f
xlogic10 logic0 vss vss vdd vdd load10 sky130_fd_sc_hd__inv_1
Cload10 load10 vss 5f
xlogic11 logic1 vss vss vdd vdd load11 sky130_fd_sc_hd__inv_1
Cload11 load11 vss 5f
xlogic12 logic1 vss vss vdd vdd load12 sky130_fd_sc_hd__inv_1
Cload12 load12 vss 5f
xlogic13 logic1 vss vss vdd vdd load13 sky130_fd_sc_hd__inv_1
Cload13 load13 vss 5f
xlogic14 logic1 vss vss vdd vdd load14 sky130_fd_sc_hd__inv_1
Cload14 load14 vss 5f
xlogic15 logic1 vss vss vdd vdd load15 sky130_fd_sc_hd__inv_1
Cload15 load15 vss 5f
xlogic16 logic1 vss vss vdd vdd load16 sky130_fd_sc_hd__inv_1
Cload16 load16 vss 5f
xlogic17 logic1 vss vss vdd vdd load17 sky130_fd_sc_hd__inv_1
Cload17 load17 vss 5f
xlogic18 logic2 vss vss vdd vdd load18 sky130_fd_sc_hd__inv_1
Cload18 load18 vss 5f
xlogic19 logic2 vss vss vdd vdd load19 sky130_fd_sc_hd__inv_1
Cload19 load19 vss 5f
xlogic20 logic2 vss vss vdd vdd load20 sky130_fd_sc_hd__inv_1
Cload20 load20 vss 5f
xlogic21 logic2 vss vss vdd vdd load21 sky130_fd_sc_hd__inv_1
Cload21 load21 vss 5f
xlogic22 logic2 vss vss vdd vdd load22 sky130_fd_sc_hd__inv_1
Cload22 load22 vss 5f
xlogic23 logic2 vss vss vdd vdd load23 sky130_fd_sc_hd__inv_1
Cload23 load23 vss 5f
xlogic24 logic2 vss vss vdd vdd load24 sky130_fd_sc_hd__inv_1
Cload24 load24 vss 5f
xlogic25 logic3 vss vss vdd vdd load25 sky130_fd_sc_hd__inv_1
Cload25 load25 vss 5f
xlogic26 logic3 vss vss vdd vdd load26 sky130_fd_sc_hd__inv_1
Cload26 load26 vss 5f
xlogic27 logic3 vss vss vdd vdd load27 sky130_fd_sc_hd__inv_1
Cload27 load27 vss 5f
xlogic28 logic3 vss vss vdd vdd load28 sky130_fd_sc_hd__inv_1
Cload28 load28 vss 5f
xlogic29 logic3 vss vss vdd vdd load29 sky130_fd_sc_hd__inv_1
Cload29 load29 vss 5f
xlogic30 logic3 vss vss vdd vdd load30 sky130_fd_sc_hd__inv_1
Cload30 load30 vss 5f
xlogic31 logic3 vss vss vdd vdd load31 sky130_fd_sc_hd__inv_1
Cload31 load31 vss 5f
