* Planar CMOS SiPM bench model (16 x 16 microcells at 58 um pitch)
* Cell values after Planar CMOS analog SiPMs: design, modeling and characterization, sections II and III.
* C_d = Q1 / 6 V - C_q - C_ms = 235 fF - 2.5 fF - 0.1 fF, so 6 V excess bias gives 1.41 pC (gain 8.8e6).
* Breakdown 25 V at 25 C moving 30 mV/C; the bias supply tracks it and holds the excess bias.

.param sipm_vbd0=25 sipm_tcbd=0.03 sipm_vex=6

* FIRED MICROCELL
* Avalanche after Cova: the photon switch closes the branch, the latch switch keeps it closed
* while the avalanche current is above 50 uA, and the cell quenches once R_q can no longer feed it.
.subckt sipm_cell anode cathode photon
Cd cathode junction 232f
Cq junction anode 2.5f
Rq junction anode 264k
Bbd cathode knee v={sipm_vbd0}+{sipm_tcbd}*(temper-25)
Rd knee sense 1k
Vsense sense avalanche 0
Sphoton avalanche junction photon 0 sipm_trigger
Wlatch avalanche junction Vsense sipm_latch
.model sipm_trigger sw vt=0.5 vh=0.1 ron=1 roff=1e12
.model sipm_latch csw it=50u ih=1u ron=1 roff=1e12
.ends sipm_cell

* IDLE MICROCELLS
.subckt sipm_idle anode cathode cells=256
Cd cathode junction {cells*232f}
Cq junction anode {cells*2.5f}
Rq junction anode {264k/cells}
.ends sipm_idle

* ARRAY PARASITICS AND PAD
* cpad is the pad, ESD and wiring capacitance straight at the anode.
.subckt sipm_body anode cathode bias cpad=3p
Rcathode cathode bias 100
Ccs cathode 0 {256*45f}
Cms anode 0 {256*0.1f}
Cpad anode 0 {cpad}
.ends sipm_body

* BIAS SUPPLY
* Cathode bias that tracks breakdown. ramp goes 0 to 1 V as the bias rises by 7 V from 1 V below
* breakdown; vanode is the anode level that the input stage holds (0.30 V at every corner).
.subckt sipm_supply bias ramp vanode=0.3
Bsupply bias 0 v={sipm_vbd0}+{sipm_tcbd}*(temper-25)+{vanode}+{sipm_vex}-7+7*v(ramp)
.ends sipm_supply
