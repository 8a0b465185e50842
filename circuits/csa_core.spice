* ------------------------------------------------------------------------------
* csa_core.spice  CSA amplifier core, the drawn cell
* ------------------------------------------------------------------------------

* Devices are sized from the gm/ID tables that scripts/gmid_tables.py writes
* (make tables), and the gm/ID figures in the comments are typical values.

.subckt csa_core IN OUT FOLD CG LOADC PG NB PB VDD VSS

* input
xinput  FOLD  IN    VDD   VDD  sg13_lv_pmos w=1000u l=0.15u ng=200   $ 150 um2 for flicker, gm/ID 20 at 0.98 mA gives 20 mS

* fold sink
xsink   FOLD  NB    SSINK VSS  sg13_lv_nmos w=3u l=1u m=120          $ 1.25 mA, gm/ID 12, 6.7 mS with the degeneration
xrsrc   SSINK VSS   VSS        rppd w=20u l=6.1u                     $ 82 ohm, 1/120 of the reference resistor

* regulated cascode
xcasc   OUT   CG    FOLD  VSS  sg13_lv_nmos w=480u l=1u ng=48        $ 0.3 mA, gm/ID 21, L 1u for gm/gds 20 and low Vgs

* load
xload   LOADC PB    VDD   VDD  sg13_lv_pmos w=30u l=2u ng=6 m=60     $ 0.3 mA, 60 units, L 2u for gm/gds 76
xloadc  OUT   PG    LOADC VDD  sg13_lv_pmos w=20u l=1u ng=4 m=60     $ boosted cascode, L 1u for 0.13 V of saturation

* compensation
xccomp  OUT   VSS   cap_cmim w=10u l=10u                             $ 150 fF beside the 1.2 pF shaper load
.ends csa_core
