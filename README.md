# decayshaper

decayshaper is a duty-cycled charge readout channel in IHP SG13G2 for a tiled
pixel chip that reads drift charge from a gas TPC without avalanche gain. A
PMOS-input regulated-folded-cascode charge-sensitive amplifier (CSA) with a
cap_cmim feedback capacitor and a continuous-reset transistor integrates the
charge of a 2 to 8 pF collection electrode. A CR-RC² shaper of gm-C stages
turns the CSA step into a unipolar pulse peaking 1 us after the charge, and an
NMOS source follower drives the next stage. A weak-inversion beta-multiplier
reference on rppd biases every block, and a small SystemVerilog sequencer
sequences the wake-up after each power-down. All devices are sg13_lv, at 1.08
to 1.32 V from -20 to 85 C.

```
             +------------- bias (rppd beta multiplier, start-up, PD) --------------+
             |                    |                    |               |            |
IN --+-->[csa: PMOS in, regulated]-->Cd-->[OTA, Cfb || gm]-->[gm-C RC]-->[gm-C RC]-->[follower]--> OUT
     |    [folded cascode]             differentiator         integrator  integrator  2 pF load
   Cdet   Cf (cap_cmim) || reset NMOS || SRST switch + rppd
                              ^
CLK, PD --> [wake_sequencer] --+ SRST                         READY -->
```

## Results

The table gives every row of signoff/decayshaper.toml at the three sign-off
corners. Every figure comes from the schematic, because no block is drawn
yet, and every one was made by one `signoff run signoff/decayshaper.toml` on
the circuits of this commit. Its spec checks took 668 s and the whole run
about 12 minutes on this 8-core machine. A range is the spread over the
detector capacitances of 2, 5 and 8 pF or over the 10 mismatch samples.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical | 60 to 140 mV | 102.6 | | | met |
| function | 60 to 140 mV | 102.6 | 98.8 | 104.4 | met |
| enc | at most 250 e- | 198.7 | 173.0 | 239.5 | met on the schematic, the core is not extracted yet |
| peaking | 0.8 to 1.2 us | 1.001 | 1.089 | 0.901 | met |
| gain | 60 to 140 mV/fC | 102.7 | 98.9 | 104.7 | met |
| linearity | at most 2 % | 0.52 | 0.56 | 0.48 | met |
| wakeup_baseline | at most 2 mV | 0.10 | 0.04 | 0.79 | met |
| wakeup_gain | at most 2 % | 0.012 | 0.036 | 0.34 | met |
| phase_margin (2 to 8 pF) | at least 55 deg | 72.3 to 86.9 | 71.2 to 86.3 | 75.4 to 94.6 | met |
| power | at most 3 mW | 1.76 | | | met |
| booster_margin | at least 55 deg | 69.5 | 67.2 | 71.3 | met |
| shaper_margin | at least 55 deg | 70.2 | 70.6 | 70.3 | met |
| startup | at most 10 us | 1.13 | 1.18 | 1.09 | met |
| gain_mismatch (10 samples) | 60 to 140 mV/fC | 99.4 to 104.9 | | | met |
| peaking_mismatch (10 samples) | 0.8 to 1.2 us | 0.981 to 1.014 | | | met |
| linearity_mismatch (10 samples) | at most 2 % | 0.32 to 0.63 | | | met |
| logic_bench | 0 failures | 0 | | | met |
| logic_reset | 0 unknown outputs | 0 | | | met |
| model_agreement | at most 5 % | | | | not built |
| logic_setup_slack, logic_hold_slack, logic_routing | no negative slack, no violation | | | | not built |
| enc_stretch (stretch) | at most 150 e- | 198.7 | 173.0 | 239.5 | missed, gates nothing |
| pd_current at 85 C (stretch) | at most 1 uA | 3.79 | 1.22 | 12.4 | missed, gates nothing |
| reset_decay (own row) | 5 to 20 us | 11.0 | 19.2 | 6.24 | met |
| reset_decay_mismatch (own row) | 5 to 20 us | 7.75 to 13.6 | | | met |
| reset_decay_mismatch_corners (own row) | 5 to 20 us | | 11.2 to 25.7 | 4.92 to 7.48 | missed, listed in signoff/pending |
| peaking_mismatch_corners (own row) | 0.8 to 1.2 us | | 1.07 to 1.10 | 0.887 to 0.911 | met |

The channel bench also reports figures that no row holds. SRST opens 1.925 us
after PD falls at every corner, and the input device's current is then 0.5%
(typical) to 0.9% (fast_hot) below its settled value. The awake output
baseline is 0.329 V at typical, 0.262 V at slow_cold and 0.416 V at fast_hot.
The plot below is the channel bench at typical from the same run (schematic):
the channel wakes up from power-down, SRST opens, and the 1 fC pulse at 41 us
lies on the awake reference.

![Channel wake-up and pulse, typical, schematic](doc/plots/channel.png)

The stretch ENC of 150 e- is out of reach of this input device, whose own
share alone is 151 e- at typical and 182 e- at fast_hot in the noise bench.
In power-down about half of the 12.4 uA at fast_hot is leakage of the CSA's
large devices (6.5 uA in the CSA's design bench). Both stretch rows are
printed and gate nothing. Every open item is listed in signoff/pending.

## Ports

The channel top `decayshaper` has the ports below. PD must be held high until
VDD and DVDD are both valid, because the sequencer's flops are cleared by PD
alone and can otherwise power up in any state.

| Port | Direction | Description |
|---|---|---|
| IN | analog in | collection electrode, DC-coupled, 2 to 8 pF |
| OUT | analog out | shaped pulse, positive for electrons, 2 pF load |
| PD | digital in | power-down, high is off; acts on the reference and clears the sequencer |
| CLK | digital in | sequencer clock, 10 MHz, may run or stop at any time |
| READY | digital out | high once baseline and gain have settled after PD falls |
| VDD, VSS | supply | analog supply, 1.08 to 1.32 V |
| DVDD, DVSS | supply | sequencer supply, at the same voltage as VDD |

The analog part `decayshaper_analog` has the ports IN, OUT, PD, SRST, VDD and
VSS. SRST high holds the CSA and the differentiator in reset.

## Set-up and use

The project needs the tools of the `chip` machine image: ngspice 45 with
OSDI and d_cosim, Icarus Verilog, Python 3 with NumPy, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line
that `signoff` prints is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list,
signoff/pending, which CI prints.

Two commands do all set-up and work on a fresh machine:

```
make channel        # the whole channel at typical, with its plot in doc/plots/
bash .ci/run        # installs what is missing and runs make test
```

`make test` runs the unit tests of the measurement scripts, then
`signoff run signoff/decayshaper.toml` whole, then prints the pending list.
A single bench runs at one corner with `make pulse CORNER=slow_cold` (also
noise, loop, startup and channel). `make tables` writes the gm/ID and buffer
delay tables to build/tables.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, decayshaper_analog and the channel top |
| rtl/ | the wake-up sequencer |
| tb/ | the sequencer's self-checking testbench and its channel stand-in |
| benches/ | ngspice decks that signoff runs |
| scripts/ | table generation, hand runs, post-processing of the benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement scripts, and their cases |
| doc/ | datasheet, design review and design notes |
