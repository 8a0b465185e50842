* ------------------------------------------------------------------------------
* shaper.spice  CR-RC^2 gm-C shaper, differentiator and two integrators
* ------------------------------------------------------------------------------

* Devices are sized from the gm/ID tables that scripts/gmid_tables.py writes
* (make tables), and the gm/ID figures in the comments are typical values.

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
* Reference filter
* ------------------------------------------------------------------------------

* VREF reaches OUT through the differentiator with the signal's own gain, so
* the bias block's noise on it is filtered here. The resistor is limited by
* what VREF can charge in the 2 us before SRST opens, because the bypass loads
* VREF with the capacitor and the resistor's own 0.7 pF. The gates on QUIET
* leak only a few pA, so the DC drop stays below 0.1 mV.
.subckt shaper_filter VREF QUIET SRST VDD VSS
xinvp   srstb SRST  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
xinvn   srstb SRST  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
xpassn  VREF  SRST  QUIET VSS sg13_lv_nmos w=1u l=0.13u      ; bypass while SRST is high
xpassp  VREF  srstb QUIET VDD sg13_lv_pmos w=1u l=0.13u
xr      VREF  QUIET VSS  rhigh w=0.5u l=6800u                ; 20 Mohm, corner near 5 kHz
xc      QUIET VSS   cap_cmim w=28u l=28u                     ; 1.2 pF
.ends shaper_filter

* ------------------------------------------------------------------------------
* Reference buffer
* ------------------------------------------------------------------------------

* The integrators' reference inputs couple about 17 fF of OUT's swing back
* into their gates. On the filter capacitor that coupling returns through the
* differentiator as signal, so the integrators take QUIET through this
* follower instead. SENSE is its inverting input, tied to CALM in the shaper.
.subckt shaper_buffer QUIET CALM SENSE NBIAS NCASC VDD VSS
xin1    left  QUIET tail VSS  sg13_lv_nmos w=20u l=2u        ; unit device at 1 uA
xin2    CALM  SENSE tail VSS  sg13_lv_nmos w=20u l=2u
xcasc   tail  NCASC foot VSS  sg13_lv_nmos w=20u l=0.5u m=2
xtail   foot  NBIAS VSS  VSS  sg13_lv_nmos w=20u l=2u m=2    ; two units, 2 uA

xload1  left  left  VDD  VDD  sg13_lv_pmos w=1.5u l=2u       ; gm/ID 7.4 from the gm/ID table
xload2  CALM  left  VDD  VDD  sg13_lv_pmos w=1.5u l=2u

xc      CALM  VSS   cap_cmim w=18u l=18u                     ; 0.5 pF, holds the follower's crossover near 6 MHz
xw_calm CALM  VSS   cparasitic c=10f
.ends shaper_buffer

* ------------------------------------------------------------------------------
* Amplifier of the differentiator
* ------------------------------------------------------------------------------

* Loads and turnaround run in strong inversion to keep their noise below the
* pair's. Their drain sensitivity is small there, so the turnaround needs no
* cascode. L 2u keeps the mirror poles well above the loop's crossover.
.subckt shaper_ota INP INN OUT NBIAS NCASC VDD VSS
xin1    left  INP   tail VSS  sg13_lv_nmos w=80u l=1u        ; 4 uA, gm/ID about 28
xin2    right INN   tail VSS  sg13_lv_nmos w=80u l=1u
xcasc0  tail  NCASC foot VSS  sg13_lv_nmos w=20u l=0.5u m=8
xtail   foot  NBIAS VSS  VSS  sg13_lv_nmos w=20u l=2u m=8    ; eight units, 8 uA

xload1  left  left  VDD  VDD  sg13_lv_pmos w=3u l=2u         ; gm/ID 7.4 from the gm/ID table
xload2  right right VDD  VDD  sg13_lv_pmos w=3u l=2u
xout1   OUT   left  VDD  VDD  sg13_lv_pmos w=3u l=2u
xout2   turn  right VDD  VDD  sg13_lv_pmos w=3u l=2u

xturn1  turn  turn  VSS  VSS  sg13_lv_nmos w=0.8u l=2u       ; gm/ID about 7
xturn2  OUT   turn  VSS  VSS  sg13_lv_nmos w=0.8u l=2u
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

xload1  left  left  VDD  VDD  sg13_lv_pmos w=8u l=8u         ; gds 20 nS, 0.3% of the 5.9 uS feedback Gm
xload2  right right VDD  VDD  sg13_lv_pmos w=8u l=8u
xout1   OUT   left  VDD  VDD  sg13_lv_pmos w=8u l=8u
xout2   stack right VDD  VDD  sg13_lv_pmos w=8u l=8u

xstack  stack stack turn VSS  sg13_lv_nmos w=4u l=8u         ; stacked diode cascodes the output
xturn1  turn  turn  VSS  VSS  sg13_lv_nmos w=4u l=8u
xcasc   OUT   stack sink VSS  sg13_lv_nmos w=4u l=8u
xturn2  sink  turn  VSS  VSS  sg13_lv_nmos w=4u l=8u
.ends shaper_gm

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
xr      mid   B     VSS  rhigh w=0.5u l=1500u                ; 4 Mohm beside the 2.6 Mohm of xrf
xdiode1 mid   mid   B    VSS  sg13_lv_nmos w=1u l=0.5u       ; conduct only on the large wake-up step
xdiode2 B     B     mid  VSS  sg13_lv_nmos w=1u l=0.5u
.ends shaper_switch

* ------------------------------------------------------------------------------
* Differentiator, gain Cd/Cfb = 22, DC gain 1
* ------------------------------------------------------------------------------

* The DC feedback is an rppd resistor. A divided transconductor in its place
* had 100 nA mirror branches whose noise was four times 4kT/R. SENSE is the
* amplifier's inverting input, tied to SUM in the shaper, so a testbench can
* break the loop there.
.subckt shaper_differentiator IN OUT SUM SENSE SRST NBIAS NCASC VREF VDD VSS
xcd     SUM   IN    cap_cmim w=49u l=49u                     ; 3.6 pF, top plate on the summing node
xcfb    SUM   OUT   cap_cmim w=10.3u l=10.3u                 ; 160 fF, Cd / 22
xamp    VREF  SENSE OUT  NBIAS NCASC VDD VSS shaper_ota
xrf     OUT   SUM   VSS  rppd w=0.5u l=5200u                 ; 2.6 Mohm, tau 0.42 us with Cfb, tracks the reference's rppd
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
xcint   VSS   OUT   VSS  VSS  sg13_lv_nmos w=10u l=3.57u m=4 ; 1.7 pF at 11.8 fF/um2, sized from the simulated peak
xw_out  OUT   VSS   cparasitic c=10f
.ends shaper_integrator

* ------------------------------------------------------------------------------
* Shaper
* ------------------------------------------------------------------------------

.subckt shaper IN OUT SRST ISH VREF VDD VSS
xbias   ISH   nbias VSS   shaper_bias
xfilter VREF  quiet SRST  VDD VSS shaper_filter
xbuffer quiet calm  calm  nbias ISH VDD VSS shaper_buffer
xdiff   IN    diff  sum   sum  SRST nbias ISH quiet VDD VSS shaper_differentiator
xint1   diff  calm  int1  int1 nbias ISH calm VDD VSS shaper_integrator
xint2   calm  int1  OUT   OUT  nbias ISH calm VDD VSS shaper_integrator
xw_quiet quiet VSS  cparasitic c=10f
.ends shaper
