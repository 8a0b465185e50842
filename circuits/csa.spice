* ------------------------------------------------------------------------------
* csa.spice  charge-sensitive amplifier, regulated folded cascode
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------------
* ICSAN enters at NB and ICSAP leaves at PC. ICSAP is sunk through a resistor
* below the reference cascode, so PC sits I*R (0.24 V) under PB and the load
* transistors keep about 0.19 V of drain voltage. I*R follows U_T because the
* current is U_T/R of the same rppd.
* Mirrored transistors keep the finger width of their reference. At equal bias
* the kit's PMOS carries 2.8 times the current per micron in a 9 um finger as
* in a 30 um one.

.subckt csa_bias NB PB PC NF PF SRST VDD VSS

* sink reference
xnref   NB    NB    VSS   VSS  sg13_lv_nmos w=3u l=1u                $ 10 uA, gm/ID 12 from the gm/ID table, unit of the fold sink

* load reference
xpref   ANODE PB    VDD   VDD  sg13_lv_pmos w=30u l=2u ng=6          $ 5 uA, gm/ID 17, unit of the load
xpcref  PB    PC    ANODE VDD  sg13_lv_pmos w=20u l=2u ng=4          $ unit of the load cascode
xrcas   PB    PC    VSS        rppd w=0.5u l=96u                     $ 49 kohm, 0.24 V at 5 uA

* sink gate filter
xrnf    NB    NF    VSS        rhigh w=0.5u l=2700u                  $ 8 Mohm
xcnf    NF    VSS   cap_cmim w=80u l=80u                             $ 9.6 pF
xsnf    NB    SRST  NF    VSS  sg13_lv_nmos w=2u l=0.13u             $ bypass

* load gate filter
xrpf    PB    PF    VSS        rhigh w=0.5u l=405u                   $ 1.2 Mohm into the 23 pF of the load gates
xspf    PB    SRSTB PF    VDD  sg13_lv_pmos w=4u l=0.13u             $ bypass

* SRST inverter
xinvp   SRSTB SRST  VDD   VDD  sg13_lv_pmos w=1u l=0.13u
xinvn   SRSTB SRST  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u

xw_nf   NF    VSS   cparasitic c=10f
xw_pf   PF    VSS   cparasitic c=10f
.ends csa_bias

* ------------------------------------------------------------------------------
* Amplifier core
* ------------------------------------------------------------------------------

.subckt csa_core IN OUT FOLD CG NB PB PC VDD VSS

* input
xinput  FOLD  IN    VDD   VDD  sg13_lv_pmos w=1000u l=0.15u ng=200   $ 150 um2 for flicker, gm/ID 20 at 0.98 mA gives 20 mS

* fold sink
xsink   FOLD  NB    VSS   VSS  sg13_lv_nmos w=3u l=1u m=120          $ 1.28 mA, gm/ID 12 keeps its noise below the input's

* regulated cascode
xcasc   OUT   CG    FOLD  VSS  sg13_lv_nmos w=480u l=1u ng=48        $ 0.3 mA, gm/ID 21, L 1u for gm/gds 20 and low Vgs

* load
xload   LOADC PB    VDD   VDD  sg13_lv_pmos w=30u l=2u ng=6 m=60     $ 0.3 mA, 60 units, L 2u for gm/gds 76
xloadc  OUT   PC    LOADC VDD  sg13_lv_pmos w=20u l=2u ng=4 m=60     $ cascode, gm/gds 98

* compensation
xccomp  OUT   VSS   cap_cmim w=10u l=10u                             $ 150 fF beside the 1.2 pF shaper load

* wire loads
xw_in   IN    VSS   cparasitic c=30f
xw_out  OUT   VSS   cparasitic c=20f
xw_fold FOLD  VSS   cparasitic c=30f
.ends csa_core

* ------------------------------------------------------------------------------
* Booster
* ------------------------------------------------------------------------------
* The booster is a PMOS referred to VDD, so the fold node follows the input's
* DC voltage over the corners. An NMOS booster referred to VSS left the fold
* node 0.8 V under the input at fast_hot, where the gate-to-drain tunnelling
* reversed the input gate current and the reset transistor lost the output.

.subckt csa_booster FOLD CG NB VDD VSS
xbin    CG    FOLD  VDD   VDD  sg13_lv_pmos w=30u l=3u ng=10         $ gm/ID 6, Vsg puts the fold node 0.24 V under the input
xbsink  CG    NB    VSS   VSS  sg13_lv_nmos w=3u l=4u m=10           $ 42 uA, twice the current halves the booster's noise power
xw_cg   CG    VSS   cparasitic c=5f
.ends csa_booster

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

.subckt csa_amp IN OUT CG NB PB PC VDD VSS
xcore   IN OUT FOLD CG NB PB PC VDD VSS  csa_core
xboost  FOLD CG NB VDD VSS               csa_booster
.ends csa_amp

* ------------------------------------------------------------------------------
* Input replica
* ------------------------------------------------------------------------------
* A 1/200 copy of the amplifier in unity feedback. Its cascode shares the main
* cascode gate, so the copy of the input device sees the fold-node drain voltage
* and VR lands on the input's DC voltage. A plain diode would sit 11 mV low
* from drain-induced barrier lowering and cut I_A0 by a third.

.subckt csa_replica CG NB PB PC VR VDD VSS
xrinput RFOLD  VR   VDD    VDD  sg13_lv_pmos w=5u l=0.15u            $ one finger of the input, 1/200
xrsink  RFOLD  NB   VSS    VSS  sg13_lv_nmos w=2.06u l=1u            $ 1/200 of the sink plus the extra load current, set at typical
xrcasc  VR     CG   RFOLD  VSS  sg13_lv_nmos w=2.4u l=1u             $ 1/200 of the cascode
xrload  RLOADC PB   VDD    VDD  sg13_lv_pmos w=10u l=2u ng=2         $ two load fingers, 1/180
xrloadc VR     PC   RLOADC VDD  sg13_lv_pmos w=5u l=2u
xrcomp  VR     VSS  cap_cmim w=5u l=5u                               $ 38 fF, dominant pole of the copy
.ends csa_replica

* ------------------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------------------
* The reset transistor has its replica-matched source at IN, so the input gate
* current, which flows from IN to OUT, lands in its exponential branch.

.subckt csa_feedback IN OUT SRST VR IRST VSS

* feedback capacitor
xcf     IN     OUT    cap_cmim w=12.35u l=12.35u                     $ 230 fF, 4.35 mV/fC

* continuous reset
xreset  OUT    IRST   IN   VSS  sg13_lv_nmos w=1u l=1u               $ W/L 1, deep weak inversion at 0.5 nA
xrepl   IRST   IRST   VR   VSS  sg13_lv_nmos w=1u l=1u               $ matched to the reset transistor

* wake-up switch
xrsrst  IN     SWITCH VSS       rppd w=0.5u l=57u                    $ 29 kohm keeps the SRST-closed loop stable
xsrst   SWITCH SRST   OUT  VSS  sg13_lv_nmos w=1u l=0.13u            $ a few kohm at slow_cold, small beside the resistor
.ends csa_feedback

* ------------------------------------------------------------------------------
* Charge-sensitive amplifier
* ------------------------------------------------------------------------------

.subckt csa IN OUT SRST ICSAN ICSAP IRST VDD VSS
xbias   ICSAN PB ICSAP NF PF SRST VDD VSS  csa_bias
xamp    IN OUT CG NF PF ICSAP VDD VSS      csa_amp
xrep    CG NF PF ICSAP VR VDD VSS          csa_replica
xfb     IN OUT SRST VR IRST VSS            csa_feedback
.ends csa
