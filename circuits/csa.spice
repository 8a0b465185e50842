* ------------------------------------------------------------------------------
* csa.spice  charge-sensitive amplifier, regulated folded cascode
* ------------------------------------------------------------------------------

* Devices are sized from the gm/ID tables that scripts/gmid_tables.py writes
* (make tables), and the gm/ID figures in the comments are typical values.

* ------------------------------------------------------------------------------
* Long resistors
* ------------------------------------------------------------------------------
* The kit's r3_cmc model puts half of a resistor's body capacitance at each of
* its ends, so a resistor whose own RC comes near a signal's time constant is
* drawn as ten segments of 0.5 um width. Each segment adds its own heads, about
* 0.2% of R in rhigh and 3% in a 48 kohm rppd.

.subckt csa_rhigh_line A B VSS params: length=100u
xr1  A   n1  VSS  rhigh w=0.5u l={length/10}
xr2  n1  n2  VSS  rhigh w=0.5u l={length/10}
xr3  n2  n3  VSS  rhigh w=0.5u l={length/10}
xr4  n3  n4  VSS  rhigh w=0.5u l={length/10}
xr5  n4  n5  VSS  rhigh w=0.5u l={length/10}
xr6  n5  n6  VSS  rhigh w=0.5u l={length/10}
xr7  n6  n7  VSS  rhigh w=0.5u l={length/10}
xr8  n7  n8  VSS  rhigh w=0.5u l={length/10}
xr9  n8  n9  VSS  rhigh w=0.5u l={length/10}
xr10 n9  B   VSS  rhigh w=0.5u l={length/10}
.ends csa_rhigh_line

.subckt csa_rppd_line A B VSS params: length=100u
xr1  A   n1  VSS  rppd w=0.5u l={length/10}
xr2  n1  n2  VSS  rppd w=0.5u l={length/10}
xr3  n2  n3  VSS  rppd w=0.5u l={length/10}
xr4  n3  n4  VSS  rppd w=0.5u l={length/10}
xr5  n4  n5  VSS  rppd w=0.5u l={length/10}
xr6  n5  n6  VSS  rppd w=0.5u l={length/10}
xr7  n6  n7  VSS  rppd w=0.5u l={length/10}
xr8  n7  n8  VSS  rppd w=0.5u l={length/10}
xr9  n8  n9  VSS  rppd w=0.5u l={length/10}
xr10 n9  B   VSS  rppd w=0.5u l={length/10}
.ends csa_rppd_line

* ------------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------------
* ICSAN enters at NB and ICSAP leaves at PC. ICSAP is sunk through a resistor
* below the reference cascode, so PC sits I*R (0.24 V) under PB and the load
* reference and the replica load keep about 0.19 V of drain voltage. I*R
* follows U_T because the current is U_T/R of the same rppd.
* Every NMOS copy of the sink reference has rppd source degeneration of 0.1 V,
* scaled by width from the reference resistor. It divides the fold sink's gm
* by 2.2, and with it the sink's own noise and all noise on NF, which at 1 us
* shaping came mostly from the reference and the filter resistor.
* Keep the drop and the gate area on NF small. The reference charges NF
* through R + 1/gm during wake-up, and 0.15 V of drop, or a 19 pF filter
* capacitor, left IN 0.2 to 1.3 mV off when SRST opened.
* Mirrored transistors keep the finger width of their reference. At equal bias
* the kit's PMOS carries 2.8 times the current per micron in a 9 um finger as
* in a 30 um one.
* Four sink units add 40 uA to the load reference. On ICSAP alone the 23 pF
* of load gates slewed from VDD for 2 us after power-down and were still 6 to
* 17 mV off when SRST opened, which the filter then held for 40 us.

.subckt csa_bias NB PB PC NF PF NS SRST SRSTB VDD VSS

* sink reference
xnref   NB    NB    NS    VSS  sg13_lv_nmos w=3u l=1u                $ 10 uA, gm/ID 12 from the gm/ID table, unit of the fold sink
xrnref  NS    VSS   VSS        rppd w=0.5u l=19.2u                   $ 10 kohm, 0.1 V of source degeneration at 10 uA

* load reference
xpref   ANODE PB    VDD   VDD  sg13_lv_pmos w=30u l=2u ng=6 m=9      $ 45 uA, gm/ID 17, nine units of the load
xpcref  PB    PC    ANODE VDD  sg13_lv_pmos w=20u l=2u ng=4 m=9      $ nine units of the load cascode
xrcas   PB    PC    VSS        rppd w=0.5u l=96u                     $ 49 kohm, 0.24 V at 5 uA
xpsink  PB    NF    PSRC  VSS  sg13_lv_nmos w=3u l=1u m=4            $ four units of the fold sink
xrpsink PSRC  VSS   VSS        rppd w=2u l=19.2u                     $ four units of the reference resistor

* The fold sink, the load and the booster and replica copies take their gates
* from NF and PF through RC filters, which keep the noise of the reference and
* of the diodes out of the 128 and 60 times larger currents. SRST closes the
* bypass switches, so the gates follow the bias during wake-up. The gates leak
* 0.3 nA (NF) and 1.7 nA (PF) at typical by tunnelling, so the resistors stay
* at a few Mohm and cap_cmim adds the capacitance. Larger resistors, or MOS
* capacitors, drop enough leakage to move the mirror currents by several
* percent over the first 100 us after SRST opens.

* sink gate filter
xrnf    NB    NF    VSS        csa_rhigh_line length=1013u            $ 3 Mohm, 1 mV of gate leakage drop
xcnf    NF    VSS   cap_cmim w=80u l=80u                             $ 9.6 pF
xsnf    NB    SRST  NF    VSS  sg13_lv_nmos w=2u l=0.13u             $ bypass

* load gate filter
xrpf    PB    PF    VSS        csa_rhigh_line length=540u             $ 1.6 Mohm into the 23 pF of load gates
xspf    PB    SRSTB PF    VDD  sg13_lv_pmos w=16u l=0.13u ng=2       $ bypass, wide for 0.6 V at slow_cold

* bypass drive
xinvp   SRSTB SRST  VDD   VDD  sg13_lv_pmos w=1u l=0.13u
xinvn   SRSTB SRST  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u

xw_nf   NF    VSS   cparasitic c=10f
xw_pf   PF    VSS   cparasitic c=10f
.ends csa_bias


* ------------------------------------------------------------------------------
* Amplifier core
* ------------------------------------------------------------------------------

.include csa_core.spice

* ------------------------------------------------------------------------------
* Boosters
* ------------------------------------------------------------------------------
* The fold booster is a PMOS referred to VDD, so the fold node follows the
* input's DC voltage over the corners. An NMOS booster referred to VSS left the
* fold node 0.8 V under the input at fast_hot, where the gate-to-drain
* tunnelling reversed the input gate current and the reset transistor lost the
* output.

.subckt csa_booster FOLD CG NB VDD VSS
xbin    CG    FOLD  VDD   VDD  sg13_lv_pmos w=60u l=3u ng=20         $ gm/ID 6, Vsg puts the fold node 0.27 V under the input
xbsink  CG    NB    BSRC  VSS  sg13_lv_nmos w=3u l=2u m=16           $ 86 uA, each doubling halves the booster's noise power
xrbsrc  BSRC  VSS   VSS        rppd w=4u l=19.2u                     $ 0.1 V like the fold sink, for gain and less noise

* In power-down the sink and xbin are both off, and CG would be held by
* femtoamperes alone. A trickle from VDD takes it to the rail there and moves
* the booster's balance by about 0.1% awake.
xcgup1  CG    VSS   CGUP  VDD  sg13_lv_pmos w=0.15u l=10u
xcgup2  CGUP  VSS   VDD   VDD  sg13_lv_pmos w=0.15u l=10u
xw_cg   CG    VSS   cparasitic c=5f                                  $ booster wiring, outside the drawn core
.ends csa_booster

* The load booster holds the load drain at its own Vsg under VDD.
* At fast_hot only 0.33 V lies between the output and VDD, which left the
* unregulated load cascode in triode and the open-loop gain at 59 dB.

.subckt csa_load_booster LOADC PG NB VDD VSS
xlbin   PG    LOADC VDD   VDD  sg13_lv_pmos w=400u l=0.3u ng=40      $ deep weak inversion, Vsg 0.16 to 0.34 V over the corners
xlbsink PG    NB    LSRC  VSS  sg13_lv_nmos w=3u l=4u                $ 4 uA, one booster sink unit
xrlbsrc LSRC  VSS   VSS        rppd w=0.5u l=44.7u                   $ 0.1 V like the fold sink
xw_pg   PG    VSS   cparasitic c=5f                                  $ booster wiring, outside the drawn core
.ends csa_load_booster

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

.subckt csa_amp IN OUT CG NB PB VDD VSS
xcore   IN OUT FOLD CG LOADC PG NB PB VDD VSS  csa_core
xboost  FOLD CG NB VDD VSS                     csa_booster
xlboost LOADC PG NB VDD VSS                    csa_load_booster


* The benches simulate the core from its extraction, which carries the wiring
* of IN, OUT and FOLD, so the core's nets have no estimated loads here.
.ends csa_amp

* ------------------------------------------------------------------------------
* Input replica
* ------------------------------------------------------------------------------
* A 1/25 copy of the amplifier in unity feedback, with a 1/20 copy of the fold
* booster on its own cascode gate. The copy of the input device then sees the
* fold-node drain voltage, so VR lands on the input's DC voltage, and an
* overloaded amplifier cannot take the reset's reference with it. A plain
* diode would sit 11 mV low from drain-induced barrier lowering. SENSE is the
* copy's input gate, tied to VR in the csa, so a testbench can break the loop.

.subckt csa_replica NB PB PC VR SENSE RCG VDD VSS
xrinput RFOLD  SENSE VDD   VDD  sg13_lv_pmos w=40u l=0.15u ng=8      $ eight input fingers, 6 um2 for 0.9 mV of offset to IN
xrsink  RFOLD  NB   RSRC   VSS  sg13_lv_nmos w=14.6u l=1u ng=4       $ 1/25 of the sink plus the extra load current, set at typical
xrrsrc  RSRC   VSS  VSS         rppd w=4u l=31.1u                    $ 0.1 V like the fold sink
xrcasc  VR     RCG  RFOLD  VSS  sg13_lv_nmos w=19.2u l=1u ng=2       $ 1/25 of the cascode
xrload  RLOADC PB   VDD    VDD  sg13_lv_pmos w=80u l=2u ng=16        $ sixteen load fingers, 1/22
xrloadc VR     PC   RLOADC VDD  sg13_lv_pmos w=40u l=2u ng=8
xrcomp  VR     VSS  cap_cmim w=28.4u l=28.4u                         $ 1.2 pF, dominant pole of the copy under its own booster

* cascode booster, one finger of xbin at its current density
xrbin   RCG    RFOLD VDD   VDD  sg13_lv_pmos w=3u l=3u
xrbsink RCG    NB   RBSRC  VSS  sg13_lv_nmos w=2.4u l=2u             $ 4.3 uA, 1/20 of xbsink
xrrbsrc RBSRC  VSS  VSS         rppd w=0.5u l=48u                    $ 0.1 V like the fold sink
xrcgup1 RCG    VSS  RCGUP1 VDD  sg13_lv_pmos w=0.15u l=10u           $ holds RCG in power-down, 30 nA, four in series
xrcgup2 RCGUP1 VSS  RCGUP2 VDD  sg13_lv_pmos w=0.15u l=10u
xrcgup3 RCGUP2 VSS  RCGUP3 VDD  sg13_lv_pmos w=0.15u l=10u
xrcgup4 RCGUP3 VSS  VDD    VDD  sg13_lv_pmos w=0.15u l=10u
.ends csa_replica

* ------------------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------------------
* The reset transistor has its replica-matched source at IN, so the input gate
* current, which flows from IN to OUT, lands in its exponential branch.

.subckt csa_feedback IN OUT SRST SRSTB VR IRST VDD VSS

* feedback capacitor
xcf     IN     OUT    cap_cmim w=12.35u l=12.35u                     $ 230 fF, 4.35 mV/fC

* continuous reset
* The replica is a diode, so the reset transistor copies its current only
* while the replica's VGS keeps it saturated. W/L 1/4 at 2 um width gives
* 1.5 U_T at ff, 85 C and 1.08 V. The kit's weak-inversion current falls
* only as L^-0.56, so the reset is sized in width at the model's 10 um
* limit. Two 6.5u halves in series carried 30% less than one 14u device.
xreset  OUT    IRST   IN   VSS  sg13_lv_nmos w=2u l=10u              $ tau_f centred on a log scale in 5 to 20 us
xrepl   IRST   IRST   VR   VSS  sg13_lv_nmos w=2u l=8u               $ W/L 1/4, the least the cold corners allow

* reset switch
xrsrst  IN     SWITCH VSS       csa_rppd_line length=94u             $ 48 kohm keeps the SRST-closed loop stable
xsrstn  SWITCH SRST   OUT  VSS  sg13_lv_nmos w=1u l=0.13u            $ carries the low end of the range
xsrstp  SWITCH SRSTB  OUT  VDD  sg13_lv_pmos w=1u l=0.13u            $ carries 0.6 V to the rail; wider injects over 1 fC at release
.ends csa_feedback

* ------------------------------------------------------------------------------
* Replica boost
* ------------------------------------------------------------------------------
* While SRST is high, 30 replica units on IRSTB join IRST with 30 times the
* chain's own current, so the node settles before SRST opens rather than over
* tens of us on 0.5 nA. Awake, the switch leaves IRST with no extra gate, and
* IRSTB is pulled to VSS, so the units carry nothing and the boost current
* goes to ground. In power-down IRSTB is held at VDD and carries IRST with
* it, since a weak-inversion diode on its own current is just as slow from
* below. No node here is left to leakage alone in any state.

.subckt csa_replica_boost IRST IRSTB VR SRSTB BIASON VDD VSS

* bank
xbswitch IRSTB  SRSTB  IRST   VDD  sg13_lv_pmos w=0.15u l=0.5u       $ passes IRST up to VDD with little charge to inject
xboff    IRSTB  SRSTB  VSS    VSS  sg13_lv_nmos w=0.15u l=1u
xbank    IRSTB  IRSTB  VR     VSS  sg13_lv_nmos w=2u l=8u m=30       $ 30 replica units

* power-down hold
xbhold   IRSTB  BIASON VDD    VDD  sg13_lv_pmos w=0.5u l=0.5u
.ends csa_replica_boost

* ------------------------------------------------------------------------------
* Power-down control
* ------------------------------------------------------------------------------
* The sequencer's SRST is low at the operating point of a deck that starts in
* power-down. Every node must still be defined there: the replica boost then
* closes on SRST or a bias that is not up (SRSTBOOST), and a weak sink holds
* the output, so the input device and the reset, which the held IRST keeps
* on, set the input. With the input held by gate leakage alone the operating
* point went to the transient fallback at the cold corners.

.subckt csa_control NF SRST SRSTBOOST BIASON OUT VDD VSS

* bias detector
xbdet    BIASOFF NF    VSS    VSS  sg13_lv_nmos w=3u l=1u
xbpull1  BIASOFF VSS   BPULL  VDD  sg13_lv_pmos w=0.15u l=10u        $ 0.1 uA while the bias is up, two in series
xbpull2  BPULL  VSS    VDD    VDD  sg13_lv_pmos w=0.15u l=10u
xbinvp   BIASON BIASOFF VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u
xbinvn   BIASON BIASOFF VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u

* output sink
xpdout   OUT    BIASOFF VSS   VSS  sg13_lv_nmos w=0.15u l=10u        $ about 0.3 uA in power-down

* SRST or bias off, inverted
xsrp     SRSTN  SRST   VDD    VDD  sg13_lv_pmos w=0.5u l=0.13u
xsrn     SRSTN  SRST   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u
xorp1    SRSTI  SRSTN  VDD    VDD  sg13_lv_pmos w=1u l=0.13u
xorp2    SRSTI  BIASON VDD    VDD  sg13_lv_pmos w=1u l=0.13u
xorn1    SRSTI  BIASON ORMID  VSS  sg13_lv_nmos w=1u l=0.13u
xorn2    ORMID  SRSTN  VSS    VSS  sg13_lv_nmos w=1u l=0.13u
xbsp     SRSTBOOST SRSTI VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
xbsn     SRSTBOOST SRSTI VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
.ends csa_control

* ------------------------------------------------------------------------------
* Charge-sensitive amplifier
* ------------------------------------------------------------------------------

.subckt csa IN OUT SRST ICSAN ICSAP IRST IRSTB VDD VSS
xctl    NF SRST SRSTBOOST BIASON OUT VDD VSS          csa_control
xbias   ICSAN PB ICSAP NF PF NS SRST SRSTB VDD VSS    csa_bias
xamp    IN OUT CG NF PF VDD VSS                       csa_amp
xfloor  VDD RCG CG VSS  sg13_lv_nmos w=5u l=0.5u       $ cascode gate floor about 0.4 V under the replica's own gate
xrep    NF PF ICSAP VR VR RCG VDD VSS                 csa_replica
xfb     IN OUT SRST SRSTB VR IRST VDD VSS             csa_feedback
xboost  IRST IRSTB VR SRSTBOOST BIASON VDD VSS        csa_replica_boost
.ends csa
