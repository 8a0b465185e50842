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

The table gives every binding row at the three sign-off corners. Every figure
comes from the schematic (no block is drawn yet) and was made by the run named
in its column. RESULTS_TABLE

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
