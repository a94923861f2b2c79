# Narvo

Narvo is a burst-mode NRZ receiver IP for 8 GBd chiplet links on an organic
package, in ASAP7 FinFETs at 0.7 V. It is a pre-layout design on the kit's
predictive models. The lane is half-rate: a 4 GHz ring VCO clocks two data and
two edge StrongARM slicers, an Alexander phase detector drives a charge pump
into a passive loop filter, and each slicer is deserialised 1:4 in transistors.

```
 bench TX --- channel --- pad+ESD --- term --- CTLE --+-- slicer D0   --+-- deser 1:4 --+
 0.45 Vppd   25 mm        150 fF      50 ohm          +-- slicer E90  --+-- deser 1:4 --+== data[7:0], edge[7:0]
 25 ps       8 dB @ 4 GHz             to vterm        +-- slicer D180 --+-- deser 1:4 --+   at 1 GHz, clk_1g
                                                      +-- slicer E270 --+-- deser 1:4 --+
                                                               |
                         ring VCO 4 GHz <-- loop filter <-- CP <-- Alexander PD
                           |   band, centring DAC, cp gain, track, trims
                           +--> clock buffers (0/90/180/270) --> slicers, dividers /2 /4
```

A burst starts with a 32-UI 1010 preamble at an unknown phase. The loop filter is
held at its trained voltage through sleep by the centring DAC, so the loop starts
at the right frequency and only corrects phase. The charge-pump current is set
from a measured Kvco, and the loop runs at twice its tracking gain for the first
24 UI after `preset` falls, then `track` halves the pump current.

## Results

Figures of the transistor lane (schematic) come from `make lane` at the typical
corner (`scripts/lane.py --corner tt`, seed 1): a burst of a 32-UI preamble and
PRBS7 through the bench transmitter, the channel and every block of the macro in
transistors. ngspice's devices are silent in transient, so the run shows the
eye and the lock, not a bit error rate.

| figure | tt | limit | source |
|---|---|---|---|
| PRBS7 errors after the preamble | 0 | 0 | schematic, lane |
| bits compared | 152 | at least 127 | schematic, lane |
| eye height at the data-slicer inputs | 252 mVppd | at least 60 at ss | schematic, lane |
| eye width there | 0.85 UI | at least 0.45 at ss | schematic, lane |
| energy, VCO and clock buffers included | 0.17 pJ/bit | at most 0.9 | schematic, lane |
| VCO error at the moment `preset` falls | 1.7 MHz | 5 MHz planned | schematic, lane |
| CPU time of the lane run | 553 s | 6 min planned | lane run |
| band, centring and gain codes | 4, 146, 8 | | schematic, VCO tuning run |

The slow and fast corners, the model and the logic are not done yet, and
`signoff/pending` lists them.

## Running it

Two commands set up what they need on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make lane` | the transistor lane at the typical corner: VCO tuning, then a PRBS7 burst through the bench transmitter, channel and pads; prints errors, bits compared, eye height and width, energy and the VCO error at the moment `preset` falls (`CORNER=ss` or `ff` for the others) |
| `make check` | the tests of the project's own measurements, then `signoff run signoff/narvo.toml` |
| `make plots` | `doc/plots/channel_loss.png` and `doc/plots/eye_tt.png` from fresh runs |

`.ci/run` installs the Python packages in `requirements.txt`, runs `make check`
and prints `signoff/pending`.

The project needs these tools on PATH: ngspice 45, Python 3.11 with the packages
in `requirements.txt`, the ASAP7 kit under `PDK_ROOT`, and `signoff`. `signoff`
is the project's sign-off: it runs the benches at the corners of
`signoff/narvo.limits.toml` and judges every figure. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on `signoff/pending`, which lists what is not met or not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, the macro `narvo_rx.sp`, the channel and the bench transmitter |
| `benches/` | ngspice decks of the blocks and of the lane, and the behavioural stand-ins used to bring up the lane bench |
| `scripts/` | the lane bench, the channel check and the measurements |
| `tests/` | tests of the measurements and the channel check |
| `signoff/` | `narvo.toml`, the copy of the locked limits, `pending` |
| `doc/` | design review, design notes, plots |
