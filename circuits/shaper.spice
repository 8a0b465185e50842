* ------------------------------------------------------------------------------
* shaper.spice  CR-RC^2 gm-C shaper, differentiator and two integrators
* ------------------------------------------------------------------------------

* Devices are sized from the gm/ID tables that scripts/gmid_tables.py writes
* (make tables), and the gm/ID figures in the comments are typical values.

* The kit's lv MOS model holds for fingers of 0.15 to 10 um, so every wider
* device is drawn with ng fingers of 10 um (8 um for the PMOS). Copies keep
* the finger width of their reference, because the model's current per um
* moves with it. The amplifier's input pair needs 47 mV more VGS as eight
* 10 um fingers than as one 80 um finger.

* ------------------------------------------------------------------------------
* Long resistors as RC lines
* ------------------------------------------------------------------------------

* The kit's r3_cmc model puts half of a resistor's body capacitance at each
* end. Every resistor whose own RC comes within a decade of a signal's time
* constant is therefore drawn as ten series segments.
.subckt shaper_rppd_line A B VSS params: length=100u
xr1     A     n1    VSS  rppd w=0.5u l={length/10}
xr2     n1    n2    VSS  rppd w=0.5u l={length/10}
xr3     n2    n3    VSS  rppd w=0.5u l={length/10}
xr4     n3    n4    VSS  rppd w=0.5u l={length/10}
xr5     n4    n5    VSS  rppd w=0.5u l={length/10}
xr6     n5    n6    VSS  rppd w=0.5u l={length/10}
xr7     n6    n7    VSS  rppd w=0.5u l={length/10}
xr8     n7    n8    VSS  rppd w=0.5u l={length/10}
xr9     n8    n9    VSS  rppd w=0.5u l={length/10}
xr10    n9    B     VSS  rppd w=0.5u l={length/10}
.ends shaper_rppd_line

.subckt shaper_rhigh_line A B VSS params: length=100u
xr1     A     n1    VSS  rhigh w=0.5u l={length/10}
xr2     n1    n2    VSS  rhigh w=0.5u l={length/10}
xr3     n2    n3    VSS  rhigh w=0.5u l={length/10}
xr4     n3    n4    VSS  rhigh w=0.5u l={length/10}
xr5     n4    n5    VSS  rhigh w=0.5u l={length/10}
xr6     n5    n6    VSS  rhigh w=0.5u l={length/10}
xr7     n6    n7    VSS  rhigh w=0.5u l={length/10}
xr8     n7    n8    VSS  rhigh w=0.5u l={length/10}
xr9     n8    n9    VSS  rhigh w=0.5u l={length/10}
xr10    n9    B     VSS  rhigh w=0.5u l={length/10}
.ends shaper_rhigh_line

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The sg13_lv NMOS in weak inversion gains about 6% of current per 0.1 V of
* VDS, so every tail copy is cascoded back to the diode's own VDS. ISH sits one
* cascode VGS above the unit diode, down to 0.14 V at ff, 85 C and 1.08 V,
* where every copy still sits at the diode's own VDS.
.subckt shaper_bias ISH NBIAS VSS
xstack  ISH   ISH   NBIAS VSS sg13_lv_nmos w=20u l=0.5u ng=2 ; cascode bias, same density as the tail cascodes
xunit   NBIAS NBIAS VSS  VSS  sg13_lv_nmos w=20u l=2u ng=2   ; unit device of the reference, 1 uA
.ends shaper_bias

* ------------------------------------------------------------------------------
* Reference filter
* ------------------------------------------------------------------------------

* VREF reaches OUT through the differentiator with the signal's own gain, so
* the bias block's noise on it is filtered here. The resistor is limited by
* what VREF can charge in the 2 us before SRST opens, because the bypass loads
* VREF with the capacitor and the resistor's own 0.7 pF. The gates on QUIET
* leak only a few pA, so the DC drop stays below 0.1 mV.
*
* The resistor is a line whose inner nodes hold most of its 0.7 pF. Charged
* from its ends alone they settle with RC/pi^2, about 1.4 us, and after SRST
* opens they draw on the filter capacitor, which left the woken baseline
* 21 mV low 38 us later. The bypass therefore also reaches the three taps
* between its quarters.
.subckt shaper_filter VREF QUIET SRST VDD VSS
xinvp   srstb SRST  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
xinvn   srstb SRST  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* bypass while SRST is high
xpassn  VREF  SRST  QUIET VSS sg13_lv_nmos w=1u l=0.13u
xpassp  VREF  srstb QUIET VDD sg13_lv_pmos w=1u l=0.13u
xtapn1  VREF  SRST  tap1  VSS sg13_lv_nmos w=1u l=0.13u
xtapp1  VREF  srstb tap1  VDD sg13_lv_pmos w=1u l=0.13u
xtapn2  VREF  SRST  tap2  VSS sg13_lv_nmos w=1u l=0.13u
xtapp2  VREF  srstb tap2  VDD sg13_lv_pmos w=1u l=0.13u
xtapn3  VREF  SRST  tap3  VSS sg13_lv_nmos w=1u l=0.13u
xtapp3  VREF  srstb tap3  VDD sg13_lv_pmos w=1u l=0.13u

* 20 Mohm in quarters, corner near 5 kHz
xr1     VREF  tap1  VSS  shaper_rhigh_line length=1700u
xr2     tap1  tap2  VSS  shaper_rhigh_line length=1700u
xr3     tap2  tap3  VSS  shaper_rhigh_line length=1700u
xr4     tap3  QUIET VSS  shaper_rhigh_line length=1700u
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
xin1    left  QUIET tail VSS  sg13_lv_nmos w=20u l=2u ng=2      ; unit device at 1 uA
xin2    CALM  SENSE tail VSS  sg13_lv_nmos w=20u l=2u ng=2
xcasc   tail  NCASC foot VSS  sg13_lv_nmos w=20u l=0.5u ng=2 m=2
xtail   foot  NBIAS VSS  VSS  sg13_lv_nmos w=20u l=2u ng=2 m=2  ; two units, 2 uA

xload1  left  left  VDD  VDD  sg13_lv_pmos w=1.5u l=2u          ; gm/ID 7.4 from the gm/ID table
xload2  CALM  left  VDD  VDD  sg13_lv_pmos w=1.5u l=2u

xc      CALM  VSS   cap_cmim w=18u l=18u                        ; 0.5 pF, holds the follower's crossover near 6 MHz
xw_calm CALM  VSS   cparasitic c=10f
.ends shaper_buffer

* ------------------------------------------------------------------------------
* Amplifier of the differentiator
* ------------------------------------------------------------------------------

* Two stages, because the tail follows VREF and not VDD. A diode load in
* strong inversion held the pair's drains 0.63 V under VDD and left the pair
* at a VDS of 31 mV at slow_hot. The loads here run in moderate
* inversion and only two of them carry signal, so the stage is no noisier.
* The inverting input is on the diode side.
.subckt shaper_ota INP INN OUT NBIAS NCASC VDD VSS
xin1    left  INN   tail VSS  sg13_lv_nmos w=80u l=1u ng=8      ; 4 uA, gm/ID about 31
xin2    first INP   tail VSS  sg13_lv_nmos w=80u l=1u ng=8
xcasc0  tail  NCASC foot VSS  sg13_lv_nmos w=20u l=0.5u ng=2 m=8
xtail   foot  NBIAS VSS  VSS  sg13_lv_nmos w=20u l=2u ng=2 m=8  ; eight units, 8 uA

xload1  left  left  VDD  VDD  sg13_lv_pmos w=16u l=2u ng=2      ; moderate inversion, VSG under 0.5 V
xload2  first left  VDD  VDD  sg13_lv_pmos w=16u l=2u ng=2

xdrive  OUT   first VDD  VDD  sg13_lv_pmos w=16u l=2u ng=2 m=2  ; twice the load, 8 uA
xcasc1  OUT   NCASC sink VSS  sg13_lv_nmos w=20u l=0.5u ng=2 m=8
xsink   sink  NBIAS VSS  VSS  sg13_lv_nmos w=20u l=2u ng=2 m=8  ; eight units, matches the drive

xcc     first OUT   cap_cmim w=11.5u l=11.5u                    ; 0.2 pF Miller capacitor
xw_first first VSS  cparasitic c=5f
.ends shaper_ota

* ------------------------------------------------------------------------------
* Degenerated transconductor, Gm = 2 / (2/gm + n Rs)
* ------------------------------------------------------------------------------

* Split tails keep the DC drop off Rs, so a long Rs costs no headroom. Rs
* stays lumped because its own RC is below 11 ns, more than a decade under
* every time constant of the signal.
.subckt shaper_gm INP INN OUT NBIAS NCASC VDD VSS params: length=100u units=1
xin1    left  INP   src1 VSS  sg13_lv_nmos w={20u*units} l=2u ng={2*units} ; unit device at 1 uA, gm = ln(8)/R
xin2    right INN   src2 VSS  sg13_lv_nmos w={20u*units} l=2u ng={2*units}
xrs     src1  src2  VSS  rppd w=0.5u l={length}
xcasc1  src1  NCASC foot1 VSS sg13_lv_nmos w={20u*units} l=0.5u ng={2*units}
xcasc2  src2  NCASC foot2 VSS sg13_lv_nmos w={20u*units} l=0.5u ng={2*units}
xtail1  foot1 NBIAS VSS  VSS  sg13_lv_nmos w={20u*units} l=2u ng={2*units}
xtail2  foot2 NBIAS VSS  VSS  sg13_lv_nmos w={20u*units} l=2u ng={2*units}

xload1  left  left  VDD  VDD  sg13_lv_pmos w={8u*units} l=8u ng={units} ; gds 20 nS, 0.3% of the 5.9 uS feedback Gm
xload2  right right VDD  VDD  sg13_lv_pmos w={8u*units} l=8u ng={units}
xout1   OUT   left  VDD  VDD  sg13_lv_pmos w={8u*units} l=8u ng={units}
xout2   stack right VDD  VDD  sg13_lv_pmos w={8u*units} l=8u ng={units}

xstack  stack stack turn VSS  sg13_lv_nmos w={4u*units} l=8u  ; stacked diode cascodes the output
xturn1  turn  turn  VSS  VSS  sg13_lv_nmos w={4u*units} l=8u
xcasc   OUT   stack sink VSS  sg13_lv_nmos w={4u*units} l=8u
xturn2  sink  turn  VSS  VSS  sg13_lv_nmos w={4u*units} l=8u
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
xr      mid   B     VSS  shaper_rhigh_line length=1500u      ; 4 Mohm beside the 1.66 Mohm of xrf
xdiode1 mid   mid   B    VSS  sg13_lv_nmos w=1u l=0.5u       ; conduct only on the large wake-up step
xdiode2 B     B     mid  VSS  sg13_lv_nmos w=1u l=0.5u
.ends shaper_switch

* ------------------------------------------------------------------------------
* Differentiator, gain Cd/Cfb = 14, DC gain 1
* ------------------------------------------------------------------------------

* The DC feedback is an rppd resistor. A divided transconductor in its place
* had 100 nA mirror branches whose noise was four times 4kT/R. SENSE is the
* amplifier's inverting input, tied to SUM in the shaper, so a testbench can
* break the loop there.
*
* The resistor's own body capacitance (0.3 pF) is distributed along it and
* slows the stage once the line's RC nears Rf Cfb. That RC grows with the
* square of R, so Rf is held to 1.66 Mohm, with the larger Cfb this needs.
.subckt shaper_differentiator IN OUT SUM SENSE SRST NBIAS NCASC VREF VDD VSS
xcd     SUM   IN    cap_cmim w=49u l=49u                     ; 3.6 pF, top plate on the summing node
xcfb    SUM   OUT   cap_cmim w=13u l=13u                     ; 255 fF, Cd / 14
xamp    VREF  SENSE OUT  NBIAS NCASC VDD VSS shaper_ota
xrf     OUT   SUM   VSS  shaper_rppd_line length=3200u       ; 1.66 Mohm, tau 0.42 us with Cfb, tracks the reference's rppd
xreset  OUT   SUM   SRST VDD VSS shaper_switch
xw_sum  SUM   VSS   cparasitic c=10f
xw_out  OUT   VSS   cparasitic c=10f
.ends shaper_differentiator

* ------------------------------------------------------------------------------
* Integrator, gain Gm_in/Gm_fb = 2.25
* ------------------------------------------------------------------------------

* The capacitor is an NMOS gate in inversion (source, drain and bulk at VSS).
* A PMOS over a grounded well is still in depletion at 0.58 V, where it changes
* by 11% per 0.1 V. The inverted NMOS moves 3% per 0.1 V and spreads against
* rppd. SENSE is the feedback transconductor's input.
.subckt shaper_integrator PLUS MINUS OUT SENSE NBIAS NCASC VREF VDD VSS
xgmin   PLUS  MINUS OUT  NBIAS NCASC VDD VSS shaper_gm length=195u units=2 ; Gm 13.3 uS at twice the current, for twice the linear range
xgmfb   VREF  SENSE OUT  NBIAS NCASC VDD VSS shaper_gm length=471u ; Gm 5.9 uS
xcint   VSS   OUT   VSS  VSS  sg13_lv_nmos w=10u l=4.6u m=4 ; 2.2 pF at 11.8 fF/um2, sized from the simulated peak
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
