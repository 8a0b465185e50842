=========================
decayshaper design notes
=========================

Each note records a design failure met while the first cut was built, with
its cause and the fix that was taken. The notes are grouped by block. Every
figure in them comes from schematic simulation at the time of the failure,
from a block's design bench (benches/*_design.sp) or a whole-channel bench
run at the corner named. The notes of the first cut were run through a
deck runner of the project's own, which has since been removed; later notes
name the ``signoff sim`` command that made them. The figures of the circuits
as they stand are those of the README.

1. Charge-sensitive amplifier
=============================

1.1 Input gate current reversed at fast_hot
   An NMOS booster referred to VSS held the fold node 0.8 V below the input.
   Gate-to-drain tunnelling then reversed the input's net gate current to
   -1.3 nA, which the reset transistor cannot carry, and OUT went to 1.23 V.
   The booster is now a PMOS referred to VDD, so the fold node follows the
   input's DC voltage 0.2 to 0.3 V below it.

1.2 Plain diode replica sat low
   A diode-connected reset replica sat 11 mV below the input's DC voltage
   because of drain-induced barrier lowering, which cut I_A0 by about a
   third. The replica is now a 1/200 copy of the amplifier in unity feedback
   whose cascode shares the main cascode gate.

1.3 Loop probe at the output saw a second path
   With the probe at the CSA output, the shared cascode gate made a second
   path through the replica to the reset gate, and the broken circuit kept a
   local loop with a gain of about 7. The charge loop is broken at the
   amplifier input instead.

1.4 Oversized booster input
   A 40u/8u booster input put 320 um2 of gate on the fold node, which gave a
   booster margin of -22 degrees and a 17 dB peak near 150 MHz in the charge
   loop. The booster input is 15u/3u.

1.5 Booster in triode
   A 10u/2u booster with an L 0.13u cascode (VGS 0.49 V) had 0.19 V across it
   and a gain of 1.7. The cascode is longer, with a lower VGS.

1.6 Mirror finger widths
   At equal bias the kit's PMOS carries 2.8 times the current per um in a
   9 um finger as in a 30 um one, so a replica load ran 2.7 times high.
   Every mirrored device keeps its reference's finger width.

1.7 Bias port left open
   A port slip in csa_bias left ICSAN unconnected and the amplifier off. The
   port map was corrected.

1.8 Reference noise through the mirrors
   The first whole-channel noise run gave an ENC of 2100 e-. The reference's
   noise and the CSA's own mirror diodes reach the input through the fold
   sink and the load, mirrored by up to 130. The mirror gates are filtered,
   with a bypass that is closed while SRST is high so that wake-up stays
   fast.

1.9 SRST switch could not pass the input level
   An NMOS SRST switch with its gate at VDD does not conduct between nodes
   at 0.8 to 1.2 V, so after power-down the CSA output stayed at the rail
   and IN never returned to its operating point. The switch must be a
   transmission gate.

1.10 Unsaturated reset replica
   The 4u/4u replica diode ran at 0.6 U_T at ff, 85 C and 1.08 V, so the
   saturated reset transistor carried 1.39 times its current and tau_f fell
   to 5.1 us (pulse, fast_hot at 1.08 V). A W/L 1/150 replica (0.4u/60u)
   reached 4.0 U_T there and gave 6.4 to 8.3 us over ten samples.

1.11 Long narrow reset pair starved at -20 C
   With the 0.4u/60u replica and a 0.4u/40u reset transistor, tau_f rose to
   29.7 us at slow_cold, and equal 0.3u/60u, 1u/15u and 1u/8u pairs decayed
   slower than the 30 us record there, while a 2u/8u replica gave 16 us
   (pulse, slow_cold). Narrow long devices carry far too little in weak
   inversion at -20 C in the kit's models. The replica is 2u/8u and the reset
   transistor 2u/14u, which holds tau_f between 7.3 and 16.2 us over the
   corners, at a replica VGS of only 1.5 U_T at ff, 85 C and 1.08 V.

1.12 Reset gate noise
   A 0.5u/80u reset transistor raised the ENC at fast_hot from 238 to
   253 e-, and 1u/160u to 360 e- (noise, fast_hot), from the tunnelling
   noise of its gate. The 2u/14u reset transistor gives 239 e-.

1.13 Reference loop margin
   The reference's core loop through xshift had 52.6 degrees at typical,
   with its second pole at vn on the gates of xm1 and xm2 (loop, typical). A
   0.3 pF cap_cmim on drive makes that node dominant and gives 79 to 86
   degrees.

1.14 Boost bank off the reset bias
   The replica boost bank takes its current from the sink gate, which does
   not track IRST over the corners, and its 30 gates stay on IRST after SRST
   opens. IRST then relaxes over hundreds of us, and at fast_hot four of ten
   mismatch samples were about 40 mV off 40 us after PD fell (wakeup,
   fast_hot, ten samples). Note 1.18 gives the fix.

1.15 Floating resistor lines in power-down
   Once the gate-filter resistors were ten-segment lines, their inner nodes
   floated in power-down and the channel bench's operating point failed at
   ss and 1.08 V, or stopped at 201 ns with a too small timestep (channel,
   slow_cold and slow_hot). The channel and core benches then gave every
   node 1e15 ohm to ground. That shunt has been removed, because notes 1.19
   and 1.20 define every node in circuit.

1.16 Fold booster latched in an awake operating point
   Awake from the operating point, the CSA has a second DC solution with
   the fold booster's output (CG) near 0.08 V, the cascode off, FOLD at
   0.5 V and the CSA output at VDD. Gmin stepping reaches it for the channel
   bench's awake reference at slow_hot and for the core bench at slow_cold.
   A .nodeset of CG, the CSA output, IN and FOLD at their rest values kept
   the latched solution (channel, slow_hot). Skipping gmin stepping
   (.option gminsteps=0) found the rest state at slow_hot (wake-up baseline
   0.67 mV) but left slow_cold to a short transient operating point
   (2.49 mV), and did not help the core bench. Neither is kept. A woken
   channel never lands there at any corner, and after 100 fC the gain is
   still moving back at 150 us at every corner (recovery). Note 1.17 gives
   the fix.

1.17 Replica on the amplifier's cascode gate
   The replica's cascode shared CG, so a collapsed CG took the replica
   output VR, and with it IRST and the reset's reference, to the rail, and
   the latched state held itself. The replica is now a 1/25 copy with a
   1/20 copy of the fold booster on its own cascode gate RCG, so VR returns
   within 0.1 to 0.2 us after the latched node values are released
   (latch_release, five corners). At 1/200 the single-finger replica input
   gave VR - IN a sigma of 2.35 mV at slow_cold. Its eight fingers now give
   about 0.9 mV, and its sink was set at typical for VR - IN of -0.7 mV.

1.18 Replica bank on its own node
   The 30 replica units of the boost bank now sit on IRSTB, which a PMOS
   switch joins to IRST only while SRST is high or the bias is down. Their
   current comes from 30 output cells of the IRST chain itself (xrstb), so
   bank and replica run at one density and IRST needs no move when the
   switch opens. Awake, IRSTB is pulled to VSS, IRST carries no extra gate,
   and the bank's current goes to ground. The wake-up baseline error then
   read 0.24 to 1.59 mV at the five corners (wakeup).

1.19 Nodes held by femtoamperes
   With SRST low and PD high, as the sequencer leaves them at the operating
   point of the channel bench, the CSA input was held by gate leakage alone,
   and the channel's operating point went to the transient fallback at
   slow_cold and slow_cold_high (channel). CG floated in power-down, and so
   did the node between the two series PMOS of the old power-down hold.
   Every such node now has a device that defines it: a trickle of two long
   PMOS on CG and on RCG, a weak sink on the CSA output while the bias is
   down, the bank switch closed while the bias is down, and the power-down
   states of note 3.8. The cascode gate also got a floor about 0.4 V under
   RCG (xfloor). Without it, gmin stepping failed for whole-channel decks at
   slow_cold and slow_hot, where it passed for the analog channel alone,
   because the CSA rails while gmin rules its input and CG then collapses.
   With the floor every operating point of the pulse, wakeup, channel and
   latch_release benches converged by gmin stepping at the five corners.

1.20 Reset in two series halves
   The reset transistor was 14 um long, beyond the model's 10 um. Two 6.5u
   halves in series carried 30% less than one 14u device, and tau_f rose to
   25.9 us at slow_hot (pulse), because the kit's weak-inversion current
   falls only as about L^-0.56. The reset is one 2u/10u device, which gives
   tau_f 6.6 to 16.9 us at the five corners and 13.0 to 17.7 us in ten
   samples at slow_cold and slow_cold_high (pulse).

1.21 Latched node values released
   Released by .ic from the latched node values, the CSA is no longer
   held, but its loop cannot come back within 10 us. The input sits
   15.7 mV under its DC level, about 100 fC, and the output at the rail
   cannot take that charge, so it waits for the subthreshold reset, which
   carries a fraction of a nA. CG, VR and IN come back after 121 to 310 us
   and the output after 140 to 384 us (latch_release, five corners). Two
   further designs were tried. A clamp from the output to the load cascode
   gate kept the output 0.16 V off the rail but left the input 40 to 90 mV
   low for hundreds of us. An overload reset, which compared CG with RCG
   and closed the reset switch and the bias bypasses for 2 to 3 us, brought
   the loop back within 0.15 to 0.7 us at four corners and 16 us at
   fast_hot, but its loop through the CSA sent every operating point to
   source stepping, because the CSA rails while gmin rules its input and
   the detector then acts. Neither is kept. The charge needs a large-signal
   discharge across Cf.


1.22 Devices outside the model range
   The kit's lv MOS corner library gives the model's range as L 0.13 to
   10 um and W 0.15 to 10 um a finger. The bias core, shaper and follower had
   fingers of 16 to 80 um and the CSA a 16 um bypass finger. Each is now
   split by ng with its copies split alike, and the follower is 30u in three
   fingers, which keeps its baseline within 4 mV. The 14 um reset is note
   1.20. The warning that a voltage exceeds vmax on the kit's resistors comes
   only from the solver's trial voltages before an operating point is found:
   r3_cmc takes vmax as a warning threshold of 9.9e9 V, outside its
   equations, and no solved circuit holds a resistor end outside the supply.

2. Shaper
=========

2.1 MOS capacitor terminals swapped
   The integrator's MOS capacitor was wired with its gate to VSS, so it
   conducted and held the first integrator at 0.35 V. The terminal order was
   corrected.

2.2 Loads in triode
   PMOS loads of 2u/8u needed a VSG of 0.74 V and pushed the input pair into
   triode. They were widened to 8u/8u.

2.3 Systematic offset from drain sensitivity
   The NMOS drain sensitivity gave 4 to 5 mV of offset in five-transistor
   cells and 12 mV in the divided cell. Every cell is symmetric, with a
   cascoded turnaround biased from a stacked diode.

2.4 Tail currents high
   Uncascoded tails at a VDS of 0.4 V against the diode's 0.14 V carried 30%
   more than the unit current. The tails are cascoded from a stacked diode
   on ISH.

2.5 Positive feedback after a rewiring
   Rewiring the OTA as a symmetric cell inverted its output and pinned OUT at
   1.12 V. The output mirror sides were swapped.

2.6 PMOS capacitor in depletion
   A PMOS gate capacitor over a grounded well is in depletion at 0.58 V and
   changes 11% per 0.1 V, which made tau wrong and nonlinear. The integrator
   capacitors are inverted NMOS gates, which change about 3% per 0.1 V and
   still move against rppd across process.

2.7 Margin with the Cfb switch closed
   A plain switch with 0.6 Mohm in series gave 31.5 degrees with SRST
   closed. The switch closes onto 4 Mohm of rhigh with two opposed diodes
   across it, and the OTA's mirror devices are smaller.

2.8 Noise analysis after a transient
   After a transient the operating point failed to converge, and a save list
   left the noise plot empty. The noise analysis runs first, and the save
   list is set afterwards.

2.9 Divided cell short of current
   With W=5u the core of the divided transconductor ran well under its
   current and Gm fell short. The core was widened to W=10u and tau was
   recentred from the simulated peak.

2.10 Feedback transconductor noise
   The divided feedback transconductor, whose output mirrors divide by 10,
   has an excess noise factor of about 10 and gave 3.4 mV rms at the shaper
   output, about 220 e-.

2.11 Feedback transconductor replaced by a resistor
   A divided transconductor whose 100 nA mirror branches made four times the
   noise of a plain resistor still limited the shaper's ENC. The
   differentiator's feedback is 2.6 Mohm of rppd, which tracks the
   reference's R.

2.12 Reference noise through VREF
   VREF reaches OUT through the differentiator with a gain of 1 + Cd/Cfb,
   which carried the reference's noise into the channel. VREF is filtered by
   20 Mohm of rhigh into 1.2 pF of cap_cmim, with a bypass while SRST is
   high. MOS capacitors leak 0.8 nA per 100 um2 at typical and could not be
   used there.

2.13 Filter capacitor starving VREF
   The reference can charge only about 2 pF in the 2 us before SRST opens.
   Two filters of 4 pF left VREF 109 mV short at release, so one filter of
   about 1.9 pF in all is used.

2.14 Integrators' reference inputs coupling OUT
   The integrators' reference inputs couple about 17 fF of OUT's swing into
   their gates, which on the filter capacitor fed back through the
   differentiator and raised the gain from 94 to 140 mV/fC. The integrators
   take the filtered reference through a 2 uA buffer.

2.15 Loop bench wired wrong
   In three copies of the loop bench the first integrator's feedback input
   was tied to the differentiator output, so the second integrator's margin
   was taken at a wrong operating point. The wiring was corrected.

2.16 Differentiator amplifier out of saturation when hot at low supply
   Strong-inversion PMOS diode loads held the input pair's drains 0.63 V
   under VDD while the tail follows VREF, so the pair ran at a VDS of 31 mV
   at slow_hot, and its open-loop gain of about 106 left a gain error near
   20% against a noise gain of 23. The pulse bench gave 34.0 mV/fC and
   1.68 us at slow_hot (``signoff sim ... pulse --corner slow_hot``). The
   amplifier now has two stages, with moderate-inversion loads, a PMOS second
   stage and a 0.2 pF Miller capacitor. The pair keeps at least 0.13 V of VDS
   and the gain is about 3000 at slow_hot (shaper_design).

2.17 Lumped rppd hid the feedback line
   The kit's r3_cmc model puts half of a resistor's body capacitance at each
   end. Split into ten segments, the 2.6 Mohm feedback resistor raised the
   typical gain from 102.98 to 124.05 mV/fC (pulse, typical). The line's RC
   grows with the square of R and stayed near the differentiator's time
   constant. Every long resistor of the shaper is now a ten-segment line, and
   Rf is 1.66 Mohm with Cfb raised to 255 fF.

2.18 Segmented filter resistor spoiled the wake-up
   Charged from its ends alone, the inner nodes of the 20 Mohm filter line
   settle with RC/pi^2 (about 1.4 us). After SRST opened they drew on the
   filter capacitor, and the woken baseline was 21.3 mV low at 38.5 us
   (shaper_design, typical). The bypass also drives three taps between the
   line's quarters, which gives 0.58 mV at typical and 0.33 mV at slow_hot.

2.19 Gain and INL high after both repairs
   With the two-stage amplifier and the segmented lines the chain reached
   152.8 mV/fC with an INL of 1.56% at typical and 2.59% at slow_hot (pulse).
   Cd/Cfb went from 22 to 14 and the integrator input Gm to 13.3 uS, which
   lowers the swings, and the integrator capacitors were recentred to a
   0.98 us peak at typical from the simulated peak.

2.20 Integrator input stage near the end of its range
   The linearity rose to 2.10% at ff, -20 C and 1.32 V (pulse, fast_hot at
   temp = -20), off every corner. Stage by stage, the CSA and the
   differentiator stayed within 0.3% from 0.1 to 1 fC, but the second
   integrator's output fell 10.6% short. Its input transconductor carries
   1 uA in each branch across Rs, so 72 mV of input came near the end of
   its range. With an ideal integrating capacitor nothing changed. Each
   integrator's input transconductor now runs at twice the current with Rs
   195u, which keeps its Gm, and the linearity is 0.004 to 0.54% at the five
   corners and 0.06% at ff, -20 C (pulse).

3. Reference and follower
=========================

3.1 DIBL in the core
   Without a cascode, the VDS of the K device followed VDD, and DIBL at L 2u
   moved I_unit by 5.8% over the supply range. A cascode holds its VDS.

3.2 Leakage in power-down
   The sg13_lv NMOS unit device still carries about 20% of its current with
   its gate at zero at fast_hot. A PMOS header opens every PMOS in the
   reference in power-down.

3.3 Slow IRST stack
   A 1/2000 mirror built as a 25-device series stack took more than 10 us to
   settle because of its internal nodes. IRST is now two mirror stages of
   1/41 and 1/50 built from identical small devices.

3.4 IRST moved against U_T/R
   An exponential source-shift divider multiplied the core's corner error by
   its exponent and gave 0.60, 0.51 and 0.39 nA where 0.39, 0.50 and 0.66 nA
   were wanted. The two-stage mirror follows I_unit within 7%.

3.5 Unit diode out of saturation
   The unit diode sat at a VDS equal to its VGS, about 2.4 U_T at fast_hot,
   so K_eff moved with corner and I_unit reached 1.46 times typical against
   1.31. The unit device and the K device are cascoded from one node and the
   unit's gate is driven by a source follower from its drain, which holds
   VDS near 0.3 V.

3.6 Mirror cells and DIBL
   NMOS mirror cells gave 1.16 uA each with 0.3 V more VDS than their diode.
   They are cascoded from VREF.

3.7 Follower baseline spread
   The 20u/0.5u follower at 20 uA gave a baseline of 0.235 to 0.414 V across
   corners. A 20u/2u follower at 10 uA cuts the spread of its VGS to 0.09 V.

3.8 IRST chain in power-down
   IRST and IRSTB are held at VDD in power-down. With the gated rail at
   VSS, the chain's output cells, in wells on the rail, clamped IRST one
   junction above it (0.71 V at slow_hot), and with their gate pulled to
   VSS they fed the rail instead. Held at VDD, rstp took microseconds to
   slew down on the chain's 25 nA after every wake-up, and the wake-up
   baseline error at typical rose from 0.63 to 1.02 mV (wakeup). The rail is
   now held at VDD in power-down, the cells sit in wells on VDD, and a weak
   pull-down sets rstp a little under its working value, from where the
   diode pulls it up at once.

4. Sequencer and benches
========================

4.1 Flops unknown at the start of a co-simulation
   When PD is high from the first instant, Icarus sees no rising edge and
   the flops stay unknown, so SRST and READY drove mid-rail levels into the
   analog part. The channel bench drops PD for 1 ns at 200 ns, after the
   operating point, which clears the flops as a real PD assertion would.

4.2 Clock edges counted twice
   In the whole channel the counter ran at twice the clock rate and SRST
   opened ten edges after PD fell instead of twenty. The input bridge had
   two thresholds, and where a time step left the clock between them the
   bridge passed an unknown level, so Icarus saw 0 to X and X to 1 as two
   rising edges. The bridge now has a single threshold at DVDD/2.

4.3 Frozen operating-point values in a DC sweep
   The OSDI devices keep their operating-point values (gm, gds, Cgg) frozen
   through a dc sweep, which gave flat gm/ID tables. The table script runs
   an operating point at each gate voltage.

4.4 Operating point of the combined loop bench
   At slow_cold the loop bench's operating point failed with reltol 1e-4 once
   the CSA's and the shaper's loops were in one deck, and its transient
   fallback stopped on a too small timestep. The bench runs its operating
   points at reltol 1e-3, and the fallback runs for 1 ms with the supplies
   ramped.

4.5 Mismatch sample that never started
   One slow_cold mismatch sample of the pulse bench failed its operating
   point at reltol 1e-4, and the transient fallback left the channel dead,
   with a peak time of 0.41 us. The benches run at ngspice's default reltol
   with gear integration, at which an operating-point run of ten samples at
   each of the three corners converged every time.

4.6 Pulse bench voided by the reset decay
   A reset decay longer than the 32 us record left the decay measure empty,
   and signoff voided every figure of the run with it, gain and peaking
   included (pulse, slow_cold). The bench lists that measure as one that may
   fail, so only tau_f goes missing.

4.7 Loop bench voided by the shaper copies
   At fast_hot the loop bench's shaper copies start from a wrong operating
   point and find no margin, and the expression that takes the least of
   their margins then stops with an error, which voids the CSA's figures of
   the same run (loop, fast_hot). Listing the shaper's measures as ones that
   may fail did not help, because the error comes from that expression.
   The copies' operating point failed because the resistor lines of the
   VREF filter left the matrix singular in gmin stepping. The loop bench now
   gives every node 1e15 ohm to ground, as the channel bench does, and the
   shaper copies find their margins at fast_hot (72.0 to 87.4 degrees, loop,
   fast_hot). Each margin also starts far out of range, so that one the
   bench does not find is left out of the least instead of voiding the run.

4.8 Sequencer never reset in the model bench
   With PD high from the operating point, d_cosim passed no edge to the
   sequencer, so its flops stayed unknown and SRST never opened in the first
   cycle (logic). PD now rises from 0 at 10 ns.

4.9 Test charge of the wrong sign
   A rising READY through a capacitor pushes charge into IN, so the model's
   output went down. The test charge is taken from an inverted copy of READY
   on a bridge output of its own, which switches on READY's edge.

4.10 Old charge in the gain check
   The awake model still carried the previous cycle's pulses at the next
   READY (0.24 to 0.25 mV, about 0.3% of the peak). Each pulse is measured
   above its own level at READY.

4.11 Model bias too slow for the release
   With a bias time constant of 0.3 us the model's bias took 2.085 us to
   reach 0.1% and was 0.13 to 0.17% off when SRST opened, which gave six
   failures (logic). The constant fitted from the reference's start-up,
   0.276 us, clears them with 0.09 us to spare.

4.12 Noise total lost before the pulse
   The model's noise deck lost onoise_total once the following transient
   started. The value is kept in a variable before the transient.

5. Layout
=========

5.1 Wire loads underestimated
   The extracted core carries 453 fF on FOLD, 369 fF on OUT and 140 fF on
   IN, against estimates of 30, 20 and 30 fF (signoff extract). The margins
   on the extracted core do not fall, because the extracted devices carry
   less overlap capacitance than the schematic's.

5.2 Extracted core in the channel
   With the extracted core in the pulse bench, the operating point at
   typical is no rest state. The CSA output creeps by 0.6 mV in the first
   microsecond, every peak reads about 14 mV high and the decay is never
   seen (pulse, typical, extracted). Tighter abstol and vntol did not change
   it. The channel benches keep the schematic core until this is found.

5.3 Extraction with one device for each finger
   signoff's own extraction writes the core as 972 devices, one for each
   finger and unit, and a pulse run on it took about five times as long as
   on the schematic. make layout now writes the core from Magic's
   extraction with parallel fingers merged (layout/csa_core_extract.tcl and
   layout/csa_core_netlist.py), which signoff takes through the cell's
   extracted key and matches against the schematic. The merge keeps only the
   first finger's junctions and merges the two shorted dummies into one
   device with an absurd source area, so each device gets the mean of its
   fingers on each net and the dummy is dropped. Every MOS gets
   pre_layout=0, because the kit's models otherwise add their own layout
   capacitance to the extracted one (ENC 209.8 against 197.1 e-), which
   the match does not see. The pulse and noise benches at typical agree
   with the per-finger netlist within 0.1%, and with the merged netlist the
   operating point of 5.2 is a rest state.

   The table below gives both netlists at typical, from ``signoff sim
   signoff/decayshaper.toml pulse --corner typical --samples 0`` and the
   same for noise, each run once with and once without the extracted key.

   ===================  ==========  ==========
   Figure               Merged      Per finger
   ===================  ==========  ==========
   Gain (mV/fC)         100.85      100.85
   Peaking time (us)    0.98348     0.98348
   tau_f (us)           13.209      13.214
   ENC (e-)             196.96      197.11
   Pulse run (CPU s)    70          310
   Noise run (CPU s)    16          84
   ===================  ==========  ==========

5.4 Probe lost in the extracted core
   Magic numbers the extracted devices afresh, so the channel bench's probe
   of the input device's current found no vector and voided every figure of
   the run (channel, typical). The netlist script gives each merged device
   the instance name and drain side of its schematic device.

5.5 Reset decay lost at slow_cold on the extracted core
   With the first merged netlist the 1 fC step at slow_cold no longer fell
   by 1/e within the pulse bench's 32 us record, where the schematic core
   reads 16.0 us (pulse, slow_cold, --schematic). A 100 us record of the
   same run showed the output creeping up by about 40 uV in the 0.5 us
   before the charge and IRST drifting by 0.16 mV after it, so the operating
   point was no rest state and the decay rode on the drift (48.6 us read at
   100 us). slow_cold_high showed the same with no 1/e fall in 100 us. On the
   sorted netlist of 5.6 slow_cold reads 16.70 us, while slow_cold_high
   still stalls. No fix is taken yet, and the row is listed in
   signoff/pending.

5.6 Element order of the extraction moved an operating point
   Magic writes the extracted capacitors in no fixed order, so two clean-clone
   CI runs of the same commit simulated the same netlist in two orders. Most
   figures agreed within 0.1%, but the channel bench at slow_cold_high with
   temp = 85, where the awake reference can settle latched, read a baseline
   error of 31.1 mV in one run and 1.86 mV in the other, and its power-down
   current 1.389 and 1.240 uA. The netlist script now sorts every device and
   capacitor, so each run simulates the same matrix. On the sorted netlist
   wakeup_baseline reads 0.34 mV at slow_hot, where both earlier orders gave
   30.6 mV, and every slow_cold sample of reset_decay_mismatch_corners falls
   by 1/e (13.6 to 18.6 us), where three of ten had not. Those rows are met
   only because this order finds the rest state, so the CSA's second state
   stays an open item.

4.13 Pulse file name read as a variable
   The pulse bench's wrdata to pulse_wave_$q.txt made ngspice look for a
   variable q.txt, an error that the pulse deck's tests did not see because
   ngspice still exits with 0 (pulse, typical, extracted core). The name is
   written pulse_wave_{$q}.txt, and the tests now fail on any ngspice error
   line other than a failed measure.

4.14 Vectors of an earlier plot in the datasheet benches
   The recovery and supply rejection benches divided by the settled 1 fC
   height after a later transient or AC run had opened a new plot, where
   that vector no longer exists, and every figure after it was void
   (recovery and supply_rejection, typical). The height is kept in a
   variable. In the recovery bench a label of 10fc was also read as the
   number 1e-14, so the labels are quoted.

6. Logic flow
=============

6.1 Slack read as zero
   The first timing run printed 0.0000 ns at both corners, because
   OpenSTA's worst_slack returns seconds. The value is scaled to ns, and the
   figures were compared with the full path reports.

6.2 Hold at the fast corner
   After the clock tree the fast corner had -0.084 ns of hold slack at
   wake_sync[1]/D, from the 0.2 ns clock uncertainty and the derate. A
   timing repair after the tree, with the SDC read again and a 0.1 ns
   margin, placed 27 hold delay cells, which leaves 0.102 ns (flow).

6.3 Empty routing report
   The detailed router leaves 5_route_drc.rpt empty when routing is clean,
   so an empty report alone cannot tell a clean route from a report never
   written. The flow script requires the report and the route step's
   metrics, and their counts must agree.

6.4 Clock gate with no function for Yosys
   read_liberty stopped at sg13g2_lgcp_1 ("Missing function on output
   int_GATE"), because the kit's Liberty gives the clock gate's latch as a
   statetable, and read_slang rejects the user-defined primitives of the
   kit's cell Verilog. The equivalence check reads the Liberty with
   -ignore_miss_func and takes the clock gate's function from
   flow/sg13g2_lgcp_1.v, written from the statetable, on both sides.

6.5 Port aliases taken as free inputs
   The first AIGER files were written with the warning that CLK (and PD in
   the netlist) were undriven and treated as $anyseq, because a connection
   from the port to a flattened cell pin was still in the design. dsec proved
   the files equal all the same, but such an input could stand apart from
   the port. opt_clean -purge before write_aiger removes the aliases and the
   warning.

6.6 Outputs of the routed netlist in name order
   OpenROAD writes the ports of 6_final.v in name order (clk, pd, ready,
   srst), and d_cosim connects a module's outputs in the order in which they
   are declared, so the RTL's wiring would have driven SRST from READY. This
   was seen in the netlist before the first channel run, and the d_cosim
   instance of circuits/decayshaper.spice lists READY first.

6.7 Icarus messages on the kit's path delays
   The first build of the routed netlist printed a "sorry" for each of the 12
   ifnone paths of the cells it uses, which Icarus skips. scripts/kit_cells.py
   leaves those paths out of its copy. Every path delay in the kit's cell
   Verilog is zero, and the cells' functions are untouched.

7. Model
========

7.1 First-order stage fits read high
   Each integrator is third order, because the mirror poles of its
   transconductors sit inside the Gm_fb loop, and the differentiator's
   amplifier adds a second-order response. First-order fits put the model's
   peak 16.5% high. The differentiator now has a second-order denominator
   and each integrator k/(1 + s tau (1 + s tau_p)^2).

7.2 AC gains read high at 1 fC
   Stage gains taken from AC put the model 5.3% high at typical, because
   the shaper is not linear at 1 fC. A tanh compression fitted to one
   integrator's DC sweep mended typical but left slow_hot 6.8% low, where
   the integrator's transfer is asymmetric. Each stage's gain and time
   constant is now fitted in time to the shaper's own run at the CSA's 1 fC
   step, with the inner poles kept from AC.

7.3 Single-pole fit of the CSA amplifier
   The CSA amplifier's gain bumps near 10 kHz and its phase lifts again at
   1 to 3 MHz, so one pole fitted from 1 kHz to 3 MHz gave a wrong a0. a0 is
   taken at 1 to 3 kHz and the gain-bandwidth at 30 kHz to 1 MHz.

7.4 Fault copy beyond the search range
   With Cf halved the step's time constant at slow_hot ran past the fit's
   search limit of 1.4 times the AC value, and the bench stopped, which is
   no catch. The search spans 0.5 to 2 times the AC value.

7.5 Noise run emptied by a save
   A save line ahead of .noise left the noise plot empty. The model bench
   runs .noise before any save.
