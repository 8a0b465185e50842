* ------------------------------------------------------------------------------
* bias.spice  weak-inversion beta-multiplier reference with power-down
* ------------------------------------------------------------------------------

* Devices are sized from the gm/ID tables that scripts/gmid_tables.py writes
* (make tables), and the gm/ID figures in the comments are typical values.

.subckt bias_core PD ICSAN ICSAP IRST IRSTB ISH ISF VREF DRIVE SHIFT VDD VSS

* ------------------------------------------------------------------------------
* Power-down control
* ------------------------------------------------------------------------------

xinvp   pdb  PD   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
xinvn   pdb  PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* Every PMOS sits on the gated rail vddi, because the unit NMOS still carries
* about a fifth of its current at zero gate voltage at fast_hot.
xhead   vddi PD   VDD  VDD  sg13_lv_pmos w=10u l=0.5u      ; 12 to 20 mV drop, off in power-down

xpdvp   vp   pdb  vddi vddi sg13_lv_pmos w=0.5u l=0.13u
xpdvn   vn   PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
xpdvc   vc   PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
xpddr   drive PD  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* In power-down the gated rail is held at VDD, where every PMOS on it is
* off by its gate, and the IRST chain's PMOS diode alone carries about 75 nA
* from a weak pull-down. rstp then waits a little below its working value,
* so the diode pulls it up within ns when PD falls. Pulled to either rail,
* rstp took microseconds to slew on the chain's 25 nA after every wake-up,
* and a rail at VSS let IRST, which the CSA holds at VDD, leak back into it.
xpdvddi vddi pdb  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
xpdrst1 rstp PD   PDR1 VSS  sg13_lv_nmos w=0.15u l=10u
xpdrst2 PDR1 PD   PDR2 VSS  sg13_lv_nmos w=0.15u l=10u
xpdrst3 PDR2 PD   PDR3 VSS  sg13_lv_nmos w=0.15u l=10u
xpdrst4 PDR3 PD   VSS  VSS  sg13_lv_nmos w=0.15u l=10u

* ------------------------------------------------------------------------------
* Core, K = 8
* ------------------------------------------------------------------------------

xp1     drive vp   vddi vddi sg13_lv_pmos w=2u l=4u        ; PMOS unit, long L for output resistance
xp2     vp    vp   vddi vddi sg13_lv_pmos w=2u l=4u
xm1c    drive vcas d1   VSS  sg13_lv_nmos w=20u l=0.5u ng=2
xm1     d1    vn   VSS  VSS  sg13_lv_nmos w=20u l=2u ng=2  ; unit device copied by the shaper, 10 um fingers
xm2c    vp    vcas d2   VSS  sg13_lv_nmos w=20u l=0.5u ng=2 ; DIBL is 40% per 0.45 V at L 2u, so both sides are cascoded
xm2     d2    vn   sr   VSS  sg13_lv_nmos w=20u l=2u ng=2 m=8

* A plain diode would leave xm1 at VDS = VGS, only 2 U_T at fast_hot, so
* the gate is driven by a follower from the cascoded drain instead.
xshift  vddi  SHIFT vn  VSS  sg13_lv_nmos w=1u l=8u        ; strong inversion, holds drive about 0.4 V above vn
xshiftl vn    vn   VSS  VSS  sg13_lv_nmos w=20u l=1u ng=2  ; 0.5 to 1.3 uA, sets the follower's current

* R sets I_unit = U_T ln(K_eff) / R, K_eff about 9.8 with the cascodes
xr1     sr   r1   VSS  rppd w=1u l=57u
xr2     r1   r2   VSS  rppd w=1u l=57u
xr3     r2   r3   VSS  rppd w=1u l=57u
xr4     r3   VSS  VSS  rppd w=1u l=57u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* kick is precharged high in power-down and lifted by the supply ramp through
* xkickc. xkickn ends the kick as soon as drive rises, so no start-up current
* remains. The core still overshoots to about six times its current for
* 0.3 us without ringing, and the outputs are within 0.1% 1.6 us after PD falls.
xkickp  kick pdb  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
xkickc  VDD  kick cap_cmim w=8u l=8u
xkickn  kick drive VSS VSS  sg13_lv_nmos w=2u l=0.5u
xstart  vp   kick ss   VSS  sg13_lv_nmos w=0.5u l=1u       ; limits the kick to tens of uA
xstarte ss   pdb  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Cascode bias and ICSAP
* ------------------------------------------------------------------------------

* vcas is one cascode VGS above vc, so the core drains sit near vc
* (0.27 to 0.35 V over corners) and xm1 and xm2 stay saturated.
xpc     vcas vp   vddi vddi sg13_lv_pmos w=2u l=4u
xcas    vcas vcas vc   VSS  sg13_lv_nmos w=20u l=0.5u ng=2 ; same device and current as xm1c and xm2c
xnc     vc   vc   VSS  VSS  sg13_lv_nmos w=2u l=4u         ; NMOS cell, 0.31 V at 1 uA, well above 4 U_T
xicsap  sa   vc   VSS  VSS  sg13_lv_nmos w=2u l=4u m=5
xicsapc ICSAP VREF sa  VSS  sg13_lv_nmos w=10u l=0.5u      ; cascode on VREF keeps VDS near that of xnc

* ------------------------------------------------------------------------------
* Sourced outputs
* ------------------------------------------------------------------------------

xicsan  ICSAN vp  vddi vddi sg13_lv_pmos w=2u l=4u m=10
xish    ISH   vp  vddi vddi sg13_lv_pmos w=2u l=4u
xisf    ISF   vp  vddi vddi sg13_lv_pmos w=2u l=4u m=2

* ------------------------------------------------------------------------------
* IRST
* ------------------------------------------------------------------------------

* Two mirrors of 1/41 and 1/50 give about I_unit / 2000. No diode carries less
* than 25 nA, so the load node of the reset replica, not this chain, sets the
* settling of IRST. The single output cells are sized for mismatch, because
* the reset's current follows them in its exponential at n U_T. Cells of
* 0.3u/8u and 0.3u/2u spread the replica current by 15% at slow_cold.
xrst0   rstn vp   vddi vddi sg13_lv_pmos w=2u l=4u
xrstn   rstn rstn VSS  VSS  sg13_lv_nmos w=1u l=10u m=41   ; 10 um2 cells, 1.2 mV of offset each
xrsto   rstc rstn VSS  VSS  sg13_lv_nmos w=1u l=10u
xrstc   rstp vcas rstc VSS  sg13_lv_nmos w=0.5u l=0.5u     ; holds VDS of xrsto near that of xrstn
xrstp   rstp rstp vddi VDD  sg13_lv_pmos w=0.6u l=4u m=50  ; W/L of a 0.3u/2u cell at four times the area
xrstout IRST rstp vddi VDD  sg13_lv_pmos w=0.6u l=4u
xrstb   IRSTB rstp vddi VDD sg13_lv_pmos w=0.6u l=4u m=30 ; boost current for the replica bank, 30 units

* ------------------------------------------------------------------------------
* VREF
* ------------------------------------------------------------------------------

* The PTAT drop on xrv cancels most of the falling VGS of xnv. What is left
* raises VREF by about 22 mV at fast_hot, so typical sits low in the range.
xpv     VREF vp   vddi vddi sg13_lv_pmos w=2u l=4u m=2
xrv1    VREF v1   VSS  rppd w=0.5u l=65u
xrv2    v1   vb   VSS  rppd w=0.5u l=65u
xnv     vb   vb   VSS  VSS  sg13_lv_nmos w=1u l=4u
xpdvref VREF PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xw_vp    vp    VSS  cparasitic c=10f
xw_vn    vn    VSS  cparasitic c=10f
xw_vc    vc    VSS  cparasitic c=10f
xw_drive drive VSS  cparasitic c=10f
xw_rstp  rstp  VSS  cparasitic c=10f
xw_vddi  vddi  VSS  cparasitic c=10f

* ------------------------------------------------------------------------------
* Core loop compensation
* ------------------------------------------------------------------------------

* The loop through xshift has its second pole at vn, which carries the gates
* of xm1 and xm2, so drive gets the dominant pole here.
xcdrive  drive VSS  cap_cmim w=14u l=14u                    ; 0.3 pF

.ends bias_core

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* The core's follower input SHIFT is a port, so that a testbench can break the
* loop through xshift there.
.subckt bias PD ICSAN ICSAP IRST IRSTB ISH ISF VREF VDD VSS
xcore   PD ICSAN ICSAP IRST IRSTB ISH ISF VREF drive drive VDD VSS  bias_core
.ends bias
