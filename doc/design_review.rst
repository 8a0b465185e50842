==========================
decayshaper design review
==========================

1. Plan review
==============

The plan was worked through before design on concrete cases at the worst
corner (headroom, range, stability, start-up, the sequencer's sequences and the
CPU time of the longest run). The table below lists each fault that was shown
with its failing case, the fix taken into the plan and the run that covers it.
Its figures are hand analysis of the plan, made before any circuit existed.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Offsets after Cd reach OUT times the DC gain that follows. A plan with
       a high-gain first integrator put 3-sigma offsets near 0.3 V at OUT and
       pushed the follower out of its range.
     - high
     - Differentiator with DC gain 1 and integrators with unity DC feedback,
       so that OUT moves about 12 mV per sigma.
     - pulse bench (OUT's DC level), rows gain_mismatch and
       linearity_mismatch
   * - 2
     - At a 2 pF detector the CSA loop crossed over near 840 MHz, above the
       fold-node pole of a 0.1 mA cascode, leaving 32 to 42 degrees.
     - high
     - Cascode branch at 0.3 mA and an output compensation capacitor, so that
       crossover is at most half the fold-node pole at 2 pF and slow_cold.
     - loop bench, rows phase_margin (2, 5 and 8 pF) and booster_margin
   * - 3
     - A sequencer that gated its clock in READY and saw PD only through a
       clocked synchroniser never left READY after the first wake-up, and
       missed a 30 ns PD pulse about 70% of the time.
     - high
     - PD clears every flop and the clock-gate enable asynchronously, its
       release passes a two-flop synchroniser, the clock reaches the counter
       only in BIAS and SETTLE.
     - logic bench (three PD cycles, 5, 30 and 150 ns pulses in every state,
       stopped clock, reset test)
   * - 4
     - At ff, 85 C with wcs passives the reset current fell to the gate
       current and the wake-up residue reached 4 to 5 mV against 2 mV.
     - high
     - SRST opens at 2 us with the bias settled, Cf 230 fF and I_A0 500 pA
       scaled as U_T/R. Input gate-current cancellation is the remedy held
       in reserve.
     - channel bench, row wakeup_baseline at every corner
   * - 5
     - A gm-C differentiator of 10 pF alone added about 116 e-, and the input
       capacitance was underestimated, giving about 254 e- at fast_hot.
     - high
     - Capacitive-feedback differentiator, input capacitance from the kit's
       device capacitances, budget redone at 189 to 220 e-.
     - noise bench at every corner with each device's share, row enc
   * - 6
     - Bias still settling when SRST opens moves charge onto the DC-coupled
       input, 2.5 to 4.5 mV at OUT at 40 us.
     - medium
     - The reference must be within 0.1% at 2 us, and the channel bench feeds
       both supplies through 1 ohm.
     - startup bench (settle_fine_us), channel bench at slow_cold
   * - 7
     - With SRST closed the CSA is in near-unity feedback, and a 0.3 to 1 kohm
       switch left about 5 degrees of margin.
     - medium
     - 20 to 50 kohm of rppd in series with the SRST switch.
     - loop bench, SRST-closed margin at 2, 5 and 8 pF
   * - 8
     - With cap_cmim alone tau spans 0.81 to 1.21 of nominal, and fast_hot
       peaks at 0.78 us.
     - medium
     - Integrator capacitors are MOS gate capacitance in accumulation, Cd and
       Cfb are cap_cmim, tau is centred from the simulated peak.
     - pulse bench, rows peaking and peaking_mismatch
   * - 9
     - A free-running clock through power-down drew about 3.5 uA on DVDD.
     - low
     - No clock reaches the flops outside BIAS and SETTLE.
     - channel bench, pd_current_ua with both supplies summed

2. Second plan review
=====================

A second reading of the plan against the specification gave the cases below.
Each was checked on the first-cut circuits with the shortest run that could
show it, and each that held is covered by a row or listed in signoff/pending.
The figures of case 13 come from the schematic, in the sign-off runs of the
pulse bench before and after the reset pair was resized.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The wake-up bench took its baseline and gain reference from a second
       pulse 30 us later, which rides on the first pulse's undershoot and can
       hide a 3.5 mV error as 1.7 mV.
     - high
     - The channel bench runs an awake reference channel beside the one that
       wakes up, and takes the settled baseline and the reference peak from
       it at the same instant.
     - channel bench, rows wakeup_baseline and wakeup_gain
   * - 11
     - SRST resets only the CSA. After power-down the CSA output moves about
       0.5 V, and the differentiator's virtual ground recovers only by slew
       through its feedback transconductor, in 36 to 41 us.
     - high
     - A switch across Cfb is closed by SRST, so that the differentiator is
       restored before SRST opens.
     - channel bench from a power-down operating point, loop bench
       (srst_shaper_margin_deg)
   * - 12
     - The peaking-time budget has no room for mismatch of the reference,
       and the mismatch rows run at typical only, where the limit is far.
     - medium
     - The mismatch samples also run at slow_cold and fast_hot.
     - pulse bench, row peaking_mismatch_corners
   * - 13
     - No bench reports the reset decay constant, and 15% of reset-pair
       mismatch puts tau_f outside 5 to 20 us at fast_hot.
     - medium
     - The case held on the first cut, with tau_f at 11.2 to 25.7 us at
       slow_cold and 4.92 to 7.48 us at fast_hot over ten samples. The reset
       transistor is now 4u/8u against a 4u/4u replica, which gives 11.3 to
       16.5 us and 5.67 to 7.06 us. The pulse bench reports tau_f from the
       CSA output's tail.
     - pulse bench, rows reset_decay, reset_decay_mismatch and
       reset_decay_mismatch_corners
   * - 14
     - With PD low during a supply ramp the sequencer can power up in READY
       with the CSA never reset, and its clock is gated off there.
     - medium
     - PD must be held high until VDD and DVDD are valid, and a ramp with
       PD low is stated as unsupported in the README. The whole channel with
       its sequencer is ramped with PD high (case 22).
     - supply_ramp bench, rows supply_ramp_srst, supply_ramp_ready and
       supply_ramp_function

3. Review of the first cut
==========================

The first cut was run inside the specification's ranges but off its three
sign-off corners, and its benches were read against the circuits. The
limits gained a fourth corner, slow_hot (ss, 1.08 V, 85 C, wcs passives).
Every figure below comes from the schematic, from ``signoff sim`` runs of the
bench named in the last column at the corner named in the case.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The differentiator's amplifier leaves saturation when hot at low
       supply. Its input pair ran at a VDS of 16 mV at tt, 85 C, 1.08 V, and
       slow_hot gave 31.9 mV/fC and 1.74 us.
     - high
     - A two-stage amplifier with moderate-inversion loads and a Miller
       capacitor. The pair keeps 0.13 V of VDS at slow_hot and the gain is
       about 3000. slow_hot now gives 95.8 mV/fC and 1.13 us.
     - pulse bench at the four corners, rows gain, peaking and
       shaper_margin
   * - 16
     - The 2.6 Mohm feedback rppd was simulated lumped. As ten segments it
       raised the gain by 21% at typical and to 133 mV/fC at ss, -20 C with
       bcs passives.
     - high
     - Every long resistor of the shaper and the CSA is a ten-segment line.
       Rf is 1.66 Mohm with Cfb 255 fF, Cd/Cfb is 14 and the chain is
       recentred at 100.6 mV/fC and 0.98 us at typical.
     - pulse bench, rows gain and linearity at every corner and crossing
   * - 17
     - The reset replica diode ran at VGS = VDS = 1.0 U_T at fast_hot, so the
       saturated reset transistor carried 1.39 times its current and tau_f
       fell to 4.46 us in mismatch samples at ff, 85 C, 1.08 V.
     - high
     - Replica 0.4u/60u and reset 0.4u/40u. The replica reaches 4.0 U_T at
       ff, 85 C, 1.08 V, where tau_f is 6.38 to 8.33 us over ten samples.
       Longer or narrower replicas raised VGS no further in these models and
       lost current, so a follower-driven replica is the way to more margin.
     - pulse bench, rows reset_decay_low_supply and
       reset_decay_low_supply_mismatch
   * - 18
     - The loop bench loaded the CSA with the plan's 1.2 pF, not the
       differentiator's 3.6 pF, and two loops (the input replica and the
       reference core) had no probe. The reference loop had 52.6 degrees.
     - high
     - Every CSA copy in the loop bench drives the shaper's own
       differentiator. The replica and the reference are probed, and the
       reference's drive node has a 0.3 pF cap_cmim, which gives 79 to 88
       degrees.
     - loop bench, rows srst_margin, replica_margin and reference_margin
   * - 19
     - A deck runner of the project's own rebuilt signoff's deck assembly.
     - medium
     - It was removed. The design benches are signoff benches with no row,
       and the table script and the known-answer test write their own decks
       and call ngspice on them.
     - ``make tables``, tests/test_pulse_deck.py
   * - 20
     - tau_f came from 1.5 us of a 5 to 20 us decay, so 1% of amplitude
       error moved it by about 10%.
     - medium
     - tau_f is timed from 2 us until the CSA output has fallen by 1/e from
       its baseline before the charge, over a 32 us record.
     - pulse bench, known-answer tests at 5, 8, 10, 12 and 20 us and a
       decay longer than the record
   * - 21
     - The wake-up rows had no mismatch run, and a second channel is no
       reference under mismatch.
     - high
     - One instance runs awake and then woken in one deck. The case holds:
       at fast_hot two of ten samples are 38 and 43 mV off at 40 us and
       recover over hundreds of us, because the boost bank's 30 gates hang
       on IRST. The fix is a boost current drawn from the IRST chain itself.
     - wakeup bench, rows wake_baseline_mismatch and wake_gain_mismatch
       (open, in signoff/pending)
   * - 22
     - The whole channel had never seen a supply ramp.
     - medium
     - VDD and DVDD ramp from 0 V over 10 us with PD high. Once DVDD has
       passed half its final value, where the sequencer's bridge reads PD,
       SRST stays above 0.999 of DVDD and READY low, and the channel gives
       its pulse after PD falls.
     - supply_ramp bench, rows supply_ramp_srst, supply_ramp_ready and
       supply_ramp_function

4. Review of the two-stage differentiator amplifier
===================================================

The repaired shaper (two-stage differentiator amplifier, resistor lines,
tapped filter bypass) was worked through on concrete cases by runs that
took no part in its design. Every figure comes from the schematic, from
``signoff sim`` runs of the channel's benches and of scratch decks built
from them at the corner named. The amplifier itself held: it is stable with
its real loads, recovers from 10 fC and 100 fC without latching, and its
offset is within 1.6 mV. The faults found around it are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The channel bench stopped at slow_cold at 201 ns (timestep too
       small), and its operating point failed at ss, 1.08 V, 85 C, once the
       CSA's filter resistors were lines that float in power-down.
     - high
     - The channel bench gives every node 1e15 ohm to ground (1 fA at 1 V).
       It now runs at every corner.
     - channel bench, rows function and power at every corner
   * - 24
     - The wake-up baseline was 2.09 mV at slow_cold, because tau_f had
       risen to 29.7 us there and the shaper's VREF filter settles with
       about 53 us, so 2.47 mV of the shaper's own error is left at 40 us.
     - high
     - The reset pair was resized, which gives tau_f 16.0 us and a baseline
       error of 1.57 mV at slow_cold. The filter's settling is open.
     - channel bench, row wakeup_baseline; quiet_settling in
       signoff/pending
   * - 25
     - The reference buffer's offset reaches OUT times 5 through the
       integrators, so the output baseline is 0.414 to 0.456 V at fast_hot
       and down to 0.240 V at slow_cold over ten samples.
     - medium
     - Open. Driving the differentiator from the buffered reference would
       pass the offset once.
     - follower_baseline in signoff/pending
   * - 26
     - The amplifier's input pair sits at VDSAT at slow_hot, with 0.5 mV of
       margin and four of ten samples below it.
     - low
     - Open. No row misses. Wider loads or a 30 mV lower VREF would give
       margin.
     - shaper_headroom in signoff/pending
   * - 27
     - The cascode bias ISH is 0.144 V at ff, 85 C, 1.08 V, not the 0.35 V
       its comment gave, so every tail runs at a VDS of 86 to 90 mV.
     - low
     - None needed, because every copy sits at the diode's own VDS.
     - shaper_design

5. Review of the CSA's operating point and reset
================================================

The channel on its extracted core was run at the five corners, and its
operating points, wake-up, reset decay and mismatch were traced in the run
logs and in scratch decks of currents and node voltages. The table gives
each case, the fix taken and the run that covers it. Figures are from the
schematic channel with the extracted core, in the sign-off run of
``bash .ci/run`` on a clean clone of commit 6d833eb unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The CSA held a latched state (output and replica output at the rail,
       CG near 0.08 V) because the replica's cascode shared CG.
     - high
     - Replica with its own booster (RCG) and a floor on CG from RCG. Released
       from the latched values, VR returns in 0.1 to 0.2 us, but the input's
       100 fC keeps the loop away for 122 to 358 us.
     - latch_release bench and row; open in signoff/pending
   * - 29
     - The replica bank's 30 gates loaded IRST awake, and its current came
       from the sink gate, not from the IRST chain.
     - high
     - Bank on its own node IRSTB, fed by 30 cells of the IRST chain and
       switched off IRST once SRST opens and the bias is up.
     - wake_baseline_mismatch and wake_gain_mismatch, ten samples at
       fast_hot, slow_hot and slow_cold_high: at most 1.52 mV and 0.25%
   * - 30
     - At slow_cold the reset current spread 15% with the IRST chain's small
       cells and VR - IN 2.35 mV with the single-finger replica input.
     - high
     - Chain cells 1u/10u and 0.6u/4u, replica input of eight fingers.
     - reset_decay_mismatch_corners: 6.70 to 19.31 us
   * - 31
     - At slow_cold_high the operating point was no rest state, and the 1 fC
       step stalled under drift.
     - high
     - Every node defined in circuit (notes 1.19 and 3.8). Every nominal
       operating point converges by gmin stepping, and tau_f is 16.86 us
       there. A drift of 0.003 to 0.068 mV over 100 us remains, from the
       solver's 1 pS at the CSA input.
     - rest_drift; open in signoff/pending, with three mismatch samples
       still on source stepping
   * - 32
     - Linearity rose to 2.12% at ff, -20 C, 1.32 V.
     - medium
     - The integrators' input transconductors run at twice the current.
       The figure is 0.06% there.
     - linearity_fast_cold
   * - 33
     - The core's open-loop gain was 0.16 dB short at fast_hot.
     - medium
     - Not fixed. The core bench converges without options; 79.68 dB.
     - open_loop_gain; open in signoff/pending
   * - 34
     - Devices were outside the model's 10 um range in length and finger
       width.
     - medium
     - Split by ng, reset one 2u/10u device (notes 1.20 and 1.22).
     - every device line, listed against the range
   * - 35
     - The replica on its own booster rings: 13 to 23 deg of margin with
       0.3 pF.
     - medium
     - 1.2 pF on VR gives 46 to 52 deg. Not closed.
     - replica_margin; open in signoff/pending

The new blocks were then broken with concrete cases by runs that took no
part in their design (scratch decks of the channel at fast_hot, slow_cold
and fast_hot at 1.08 V). The table gives what they found.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The power-down output sink carries 2.3 uA and lets the input device
       conduct, so the power-down current at fast_hot is 13.3 uA, 3 uA of it
       from the sink.
     - medium
     - Open. A longer sink, or a pull-up that turns the input device off.
     - pd_current (stretch)
   * - 37
     - The rstp pull-down carries 0.67 uA at fast_hot, and rstp waits 98 mV
       under its working value.
     - low
     - Open. A longer stack.
     - pd_current (stretch)
   * - 38
     - IRST is 4 to 14 mV off when SRST opens, and the bank switch and the
       grounding of IRSTB kick IRST and rstp further.
     - medium
     - Open. The wake-up rows hold (at most 1.52 mV).
     - wakeup and channel benches
   * - 39
     - rest_drift reads 0.024 mV at fast_hot with 1.08 V.
     - low
     - Open, with case 31.
     - pulse bench at fast_hot, vdd 1.08

6. Review of the datasheet
==========================

The datasheet's overload section was read against a run of the recovery
bench at typical on the current circuits. The fault found is listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The recovery measure took the 2 mV band's last crossing, so it
       printed when OUT left it (about 6 us after 100 fC).
     - medium
     - Last return into the band only, none if the record ends outside.
     - recovery measurement tests
