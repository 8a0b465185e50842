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
     - PD must be held high until VDD and DVDD are valid. A power-on clear
       and a whole-channel supply ramp are listed in signoff/pending.
     - open (supply_ramp in signoff/pending)
