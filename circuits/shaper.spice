* ------------------------------------------------------------------------------
* shaper.spice  CR-RC^2 gm-C shaper, differentiator and two integrators
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The sg13_lv NMOS in weak inversion gains about 6% of current per 0.1 V of
* VDS, so every tail copy is cascoded back to the diode's own VDS. ISH sits one
* cascode VGS above the unit diode, about 0.35 V.
.subckt shaper_bias ISH NBIAS VSS
xstack  ISH   ISH   NBIAS VSS sg13_lv_nmos w=20u l=0.5u      ; cascode bias, same density as the tail cascodes
xunit   NBIAS NBIAS VSS  VSS  sg13_lv_nmos w=20u l=2u        ; unit device of the reference, 1 uA
.ends shaper_bias

* ------------------------------------------------------------------------------
* Amplifier of the differentiator
* ------------------------------------------------------------------------------

* Loads and turnaround run in strong inversion, so that the pair's noise
* dominates. Their drain sensitivity is small there, and the plain
* turnaround adds under 1 mV of offset.
.subckt shaper_ota INP INN OUT NBIAS NCASC VDD VSS
xin1    left  INP   tail VSS  sg13_lv_nmos w=40u l=1u        ; 2 uA, gm/ID about 28
xin2    right INN   tail VSS  sg13_lv_nmos w=40u l=1u
xcasc0  tail  NCASC foot VSS  sg13_lv_nmos w=20u l=0.5u m=4
xtail   foot  NBIAS VSS  VSS  sg13_lv_nmos w=20u l=2u m=4    ; four units, 4 uA

xload1  left  left  VDD  VDD  sg13_lv_pmos w=2.9u l=4u       ; gm/ID 7.5 from the gm/ID table
xload2  right right VDD  VDD  sg13_lv_pmos w=2.9u l=4u
xout1   OUT   left  VDD  VDD  sg13_lv_pmos w=2.9u l=4u
xout2   turn  right VDD  VDD  sg13_lv_pmos w=2.9u l=4u

xturn1  turn  turn  VSS  VSS  sg13_lv_nmos w=0.8u l=4u        ; gm/ID about 7
xturn2  OUT   turn  VSS  VSS  sg13_lv_nmos w=0.8u l=4u
.ends shaper_ota

* ------------------------------------------------------------------------------
* Degenerated transconductor, Gm = 2 / (2/gm + n Rs)
* ------------------------------------------------------------------------------

* Split tails keep the DC drop off Rs, so a long Rs costs no headroom.
.subckt shaper_gm INP INN OUT NBIAS NCASC VDD VSS params: length=100u
xin1    left  INP   src1 VSS  sg13_lv_nmos w=20u l=2u        ; unit device at 1 uA, gm = ln(8)/R
xin2    right INN   src2 VSS  sg13_lv_nmos w=20u l=2u
xrs     src1  src2  VSS  rppd w=0.5u l={length}
xcasc1  src1  NCASC foot1 VSS sg13_lv_nmos w=20u l=0.5u
xcasc2  src2  NCASC foot2 VSS sg13_lv_nmos w=20u l=0.5u
xtail1  foot1 NBIAS VSS  VSS  sg13_lv_nmos w=20u l=2u
xtail2  foot2 NBIAS VSS  VSS  sg13_lv_nmos w=20u l=2u

xload1  left  left  VDD  VDD  sg13_lv_pmos w=8u l=8u         ; gds 20 nS, 0.6% of the 3.6 uS feedback Gm
xload2  right right VDD  VDD  sg13_lv_pmos w=8u l=8u
xout1   OUT   left  VDD  VDD  sg13_lv_pmos w=8u l=8u
xout2   stack right VDD  VDD  sg13_lv_pmos w=8u l=8u

xstack  stack stack turn VSS  sg13_lv_nmos w=4u l=8u         ; stacked diode cascodes the output
xturn1  turn  turn  VSS  VSS  sg13_lv_nmos w=4u l=8u
xcasc   OUT   stack sink VSS  sg13_lv_nmos w=4u l=8u
xturn2  sink  turn  VSS  VSS  sg13_lv_nmos w=4u l=8u
.ends shaper_gm

* ------------------------------------------------------------------------------
* Feedback transconductor of the differentiator
* ------------------------------------------------------------------------------

* The core runs at 6 times the wanted Gm and the output mirrors divide by 6.
* Mirror devices are long and in strong inversion, because a weak-inversion
* output branch carries a shot noise several times 4kT Gm and a small one
* a large flicker noise.
.subckt shaper_gm_divided INP INN OUT NBIAS NCASC VDD VSS params: length=773u
xin1    left  INP   src1 VSS  sg13_lv_nmos w=12u l=2u        ; 600 nA, unit density
xin2    right INN   src2 VSS  sg13_lv_nmos w=12u l=2u
xrs     src1  src2  VSS  rppd w=0.5u l={length}
xcasc1  src1  NCASC foot1 VSS sg13_lv_nmos w=12u l=0.5u
xcasc2  src2  NCASC foot2 VSS sg13_lv_nmos w=12u l=0.5u
xtail1  foot1 NBIAS VSS  VSS  sg13_lv_nmos w=12u l=2u
xtail2  foot2 NBIAS VSS  VSS  sg13_lv_nmos w=12u l=2u

xload1  left  left  VDD  VDD  sg13_lv_pmos w=0.6u l=16u m=6  ; gm/ID about 7
xload2  right right VDD  VDD  sg13_lv_pmos w=0.6u l=16u m=6
xout1   OUT   left  VDD  VDD  sg13_lv_pmos w=0.6u l=16u      ; 100 nA
xout2   turn  right VDD  VDD  sg13_lv_pmos w=0.6u l=16u

xturn1  turn  turn  VSS  VSS  sg13_lv_nmos w=0.3u l=16u      ; gm/ID about 8
xturn2  OUT   turn  VSS  VSS  sg13_lv_nmos w=0.3u l=16u
.ends shaper_gm_divided

* ------------------------------------------------------------------------------
* Reset switch across Cfb
* ------------------------------------------------------------------------------

* A plain switch across Cfb between about 6 kohm and 3 Mohm puts the Cd pole
* and the Cfb zero near the loop's crossover and costs up to 60 degrees. The
* switch therefore closes onto 4 Mohm, for margin, in parallel with two
* opposed diodes, which carry the wake-up charge of Cd quickly.
.subckt shaper_switch A B SRST VDD VSS
xinvp   srstb SRST  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
xinvn   srstb SRST  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
xpass   A     SRST  mid  VSS  sg13_lv_nmos w=1u l=0.13u      ; well below the 4 Mohm at every corner
xpassp  A     srstb mid  VDD  sg13_lv_pmos w=1u l=0.13u
xr      mid   B     VSS  rhigh w=0.5u l=1500u                ; 4 Mohm, Cfb settles in 0.4 us
xdiode1 mid   mid   B    VSS  sg13_lv_nmos w=1u l=0.5u       ; conduct only on the large wake-up step
xdiode2 B     B     mid  VSS  sg13_lv_nmos w=1u l=0.5u
.ends shaper_switch

* ------------------------------------------------------------------------------
* Differentiator, gain Cd/Cfb = 18, DC gain 1
* ------------------------------------------------------------------------------

* SENSE is the amplifier's inverting input, tied to SUM in the shaper, so a
* testbench can break the loop there.
.subckt shaper_differentiator IN OUT SUM SENSE SRST NBIAS NCASC VREF VDD VSS
xcd     SUM   IN    cap_cmim w=49u l=49u                     ; 3.6 pF, top plate on the summing node
xcfb    SUM   OUT   cap_cmim w=11.5u l=11.5u                 ; Cd / 18
xamp    VREF  SENSE OUT  NBIAS NCASC VDD VSS shaper_ota
xgmf    OUT   SUM   SUM  NBIAS NCASC VDD VSS shaper_gm_divided
xreset  OUT   SUM   SRST VDD VSS shaper_switch
xw_sum  SUM   VSS   cparasitic c=10f
xw_out  OUT   VSS   cparasitic c=10f
.ends shaper_differentiator

* ------------------------------------------------------------------------------
* Integrator, gain Gm_in/Gm_fb = 1.84
* ------------------------------------------------------------------------------

* The capacitor is an NMOS gate in inversion (source, drain and bulk at VSS).
* A PMOS over a grounded well is still in depletion at 0.58 V, where it changes
* by 11% per 0.1 V. The inverted NMOS moves 3% per 0.1 V and spreads against
* rppd. SENSE is the feedback transconductor's input.
.subckt shaper_integrator PLUS MINUS OUT SENSE NBIAS NCASC VREF VDD VSS
xgmin   PLUS  MINUS OUT  NBIAS NCASC VDD VSS shaper_gm length=193u ; Gm 10.8 uS
xgmfb   VREF  SENSE OUT  NBIAS NCASC VDD VSS shaper_gm length=471u ; Gm 5.9 uS
xcint   VSS   OUT   VSS  VSS  sg13_lv_nmos w=10u l=4.2u m=4   ; 2 pF at 11.8 fF/um2, sized from the simulated peak
xw_out  OUT   VSS   cparasitic c=10f
.ends shaper_integrator

* ------------------------------------------------------------------------------
* Shaper
* ------------------------------------------------------------------------------

.subckt shaper IN OUT SRST ISH VREF VDD VSS
xbias   ISH   nbias VSS   shaper_bias
xdiff   IN    diff  sum  sum  SRST nbias ISH VREF VDD VSS shaper_differentiator
xint1   diff  VREF  int1 int1 nbias ISH  VREF VDD VSS shaper_integrator
xint2   VREF  int1  OUT  OUT  nbias ISH  VREF VDD VSS shaper_integrator
.ends shaper
